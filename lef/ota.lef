# ota: written by kabquadsizer build from src/cells/ota.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO ota ; 
    CLASS BLOCK  ;
    FOREIGN ota 0 0 ;
    ORIGIN 0 0 ;
    SIZE 119.04 BY 63.155 ;
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 5.2 0.04 5.6 1.04 ; 
        END 
    END outp 
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.2 0.04 4.6 1.04 ; 
        END 
    END inp 
    PIN vcmfb 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.2 0.04 3.6 1.04 ; 
        END 
    END vcmfb 
    PIN vbn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.2 0.04 2.6 1.04 ; 
        END 
    END vbn 
    PIN vdda 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 1.2 0.04 1.6 1.04 ; 
        END 
    END vdda 
    PIN vssa 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.2 0 0.6 1 ; 
        END 
    END vssa 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 113.44 0.04 113.84 1.04 ; 
        END 
    END outn 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 114.44 0.04 114.84 1.04 ; 
        END 
    END inn 
    OBS 
        LAYER li1 ;
            RECT 50.875 3.14 51.045 4.84 ; 
            RECT 55.155 3.14 55.325 4.84 ; 
            RECT 59.435 3.14 59.605 4.84 ; 
            RECT 63.715 3.14 63.885 4.84 ; 
            RECT 67.995 3.14 68.165 4.84 ; 
            RECT 52.935 5.165 66.105 5.365 ; 
            RECT 50.2 2.37 68.84 2.54 ; 
            RECT 50.2 5.77 68.84 5.94 ; 
            RECT 50.2 2.37 50.37 5.94 ; 
            RECT 68.67 2.37 68.84 5.94 ; 
            RECT 14.995 3.14 15.165 4.84 ; 
            RECT 23.275 3.14 23.445 4.84 ; 
            RECT 31.555 3.14 31.725 4.84 ; 
            RECT 39.835 3.14 40.005 4.84 ; 
            RECT 48.115 3.14 48.285 4.84 ; 
            RECT 19.055 5.165 44.225 5.365 ; 
            RECT 14.32 2.37 48.96 2.54 ; 
            RECT 14.32 5.77 48.96 5.94 ; 
            RECT 14.32 2.37 14.49 5.94 ; 
            RECT 48.79 2.37 48.96 5.94 ; 
            RECT 70.755 3.14 70.925 4.84 ; 
            RECT 79.035 3.14 79.205 4.84 ; 
            RECT 87.315 3.14 87.485 4.84 ; 
            RECT 95.595 3.14 95.765 4.84 ; 
            RECT 103.875 3.14 104.045 4.84 ; 
            RECT 74.815 5.165 99.985 5.365 ; 
            RECT 70.08 2.37 104.72 2.54 ; 
            RECT 70.08 5.77 104.72 5.94 ; 
            RECT 70.08 2.37 70.25 5.94 ; 
            RECT 104.55 2.37 104.72 5.94 ; 
            RECT 55.535 12.37 55.705 14.07 ; 
            RECT 56.315 12.37 56.485 14.07 ; 
            RECT 57.095 12.37 57.265 14.07 ; 
            RECT 57.875 12.37 58.045 14.07 ; 
            RECT 58.655 12.37 58.825 14.07 ; 
            RECT 59.435 12.37 59.605 14.07 ; 
            RECT 60.215 12.37 60.385 14.07 ; 
            RECT 60.995 12.37 61.165 14.07 ; 
            RECT 61.775 12.37 61.945 14.07 ; 
            RECT 62.555 12.37 62.725 14.07 ; 
            RECT 63.335 12.37 63.505 14.07 ; 
            RECT 55.845 14.395 56.175 14.595 ; 
            RECT 56.625 14.395 57.735 14.595 ; 
            RECT 58.185 14.395 60.855 14.595 ; 
            RECT 61.305 14.395 62.415 14.595 ; 
            RECT 62.865 14.395 63.195 14.595 ; 
            RECT 54.86 11.6 64.18 11.77 ; 
            RECT 54.86 15 64.18 15.17 ; 
            RECT 54.86 11.6 55.03 15.17 ; 
            RECT 64.01 11.6 64.18 15.17 ; 
            RECT 55.535 13.87 55.845 14.595 ; 
            RECT 63.195 13.87 63.505 14.595 ; 
            RECT 44.495 12.37 44.665 14.07 ; 
            RECT 52.775 12.37 52.945 14.07 ; 
            RECT 48.555 14.395 48.885 14.595 ; 
            RECT 43.82 11.6 53.62 11.77 ; 
            RECT 43.82 15 53.62 15.17 ; 
            RECT 43.82 11.6 43.99 15.17 ; 
            RECT 53.45 11.6 53.62 15.17 ; 
            RECT 66.095 12.37 66.265 14.07 ; 
            RECT 74.375 12.37 74.545 14.07 ; 
            RECT 70.155 14.395 70.485 14.595 ; 
            RECT 65.42 11.6 75.22 11.77 ; 
            RECT 65.42 15 75.22 15.17 ; 
            RECT 65.42 11.6 65.59 15.17 ; 
            RECT 75.05 11.6 75.22 15.17 ; 
            RECT 42.095 21.6 42.265 23.3 ; 
            RECT 44.375 21.6 44.545 23.3 ; 
            RECT 46.655 21.6 46.825 23.3 ; 
            RECT 48.935 21.6 49.105 23.3 ; 
            RECT 51.215 21.6 51.385 23.3 ; 
            RECT 53.495 21.6 53.665 23.3 ; 
            RECT 55.775 21.6 55.945 23.3 ; 
            RECT 58.055 21.6 58.225 23.3 ; 
            RECT 43.155 23.67 48.045 23.87 ; 
            RECT 49.995 23.67 57.165 23.87 ; 
            RECT 41.42 20.83 58.9 21 ; 
            RECT 41.42 24.275 58.9 24.445 ; 
            RECT 41.42 20.83 41.59 24.445 ; 
            RECT 58.73 20.83 58.9 24.445 ; 
            RECT 57.165 23.1 58.225 23.87 ; 
            RECT 60.815 21.6 60.985 23.3 ; 
            RECT 63.095 21.6 63.265 23.3 ; 
            RECT 65.375 21.6 65.545 23.3 ; 
            RECT 67.655 21.6 67.825 23.3 ; 
            RECT 69.935 21.6 70.105 23.3 ; 
            RECT 72.215 21.6 72.385 23.3 ; 
            RECT 74.495 21.6 74.665 23.3 ; 
            RECT 76.775 21.6 76.945 23.3 ; 
            RECT 61.875 23.67 69.045 23.87 ; 
            RECT 70.995 23.67 75.885 23.87 ; 
            RECT 60.14 20.83 77.62 21 ; 
            RECT 60.14 24.275 77.62 24.445 ; 
            RECT 60.14 20.83 60.31 24.445 ; 
            RECT 77.45 20.83 77.62 24.445 ; 
            RECT 60.815 23.1 61.875 23.87 ; 
            RECT 9.695 21.6 9.865 23.3 ; 
            RECT 11.975 21.6 12.145 23.3 ; 
            RECT 14.255 21.6 14.425 23.3 ; 
            RECT 16.535 21.6 16.705 23.3 ; 
            RECT 18.815 21.6 18.985 23.3 ; 
            RECT 21.095 21.6 21.265 23.3 ; 
            RECT 23.375 21.6 23.545 23.3 ; 
            RECT 25.655 21.6 25.825 23.3 ; 
            RECT 27.935 21.6 28.105 23.3 ; 
            RECT 30.215 21.6 30.385 23.3 ; 
            RECT 32.495 21.6 32.665 23.3 ; 
            RECT 34.775 21.6 34.945 23.3 ; 
            RECT 37.055 21.6 37.225 23.3 ; 
            RECT 39.335 21.6 39.505 23.3 ; 
            RECT 10.755 23.67 38.445 23.87 ; 
            RECT 9.02 20.83 40.18 21 ; 
            RECT 9.02 24.275 40.18 24.445 ; 
            RECT 9.02 20.83 9.19 24.445 ; 
            RECT 40.01 20.83 40.18 24.445 ; 
            RECT 79.535 21.6 79.705 23.3 ; 
            RECT 81.815 21.6 81.985 23.3 ; 
            RECT 84.095 21.6 84.265 23.3 ; 
            RECT 86.375 21.6 86.545 23.3 ; 
            RECT 88.655 21.6 88.825 23.3 ; 
            RECT 90.935 21.6 91.105 23.3 ; 
            RECT 93.215 21.6 93.385 23.3 ; 
            RECT 95.495 21.6 95.665 23.3 ; 
            RECT 97.775 21.6 97.945 23.3 ; 
            RECT 100.055 21.6 100.225 23.3 ; 
            RECT 102.335 21.6 102.505 23.3 ; 
            RECT 104.615 21.6 104.785 23.3 ; 
            RECT 106.895 21.6 107.065 23.3 ; 
            RECT 109.175 21.6 109.345 23.3 ; 
            RECT 80.595 23.67 108.285 23.87 ; 
            RECT 78.86 20.83 110.02 21 ; 
            RECT 78.86 24.275 110.02 24.445 ; 
            RECT 78.86 20.83 79.03 24.445 ; 
            RECT 109.85 20.83 110.02 24.445 ; 
        LAYER met2 ;
            RECT 7.2 1.25 15.28 1.55 ; 
            RECT 103.76 1.25 111.84 1.55 ; 
            RECT 6.2 0.65 48.4 0.95 ; 
            RECT 70.64 0.65 112.84 0.95 ; 
            RECT 0.2 0.05 118.84 0.35 ; 
            RECT 55.04 1.25 64 1.55 ; 
            RECT 2.2 6.76 116.84 7.06 ; 
            RECT 1.2 7.36 117.84 7.66 ; 
            RECT 7.2 10.48 62.06 10.78 ; 
            RECT 56.98 9.88 111.84 10.18 ; 
            RECT 65.98 10.48 113.84 10.78 ; 
            RECT 5.2 9.88 53.06 10.18 ; 
            RECT 0.2 9.28 118.84 9.58 ; 
            RECT 55.42 8.68 63.62 8.98 ; 
            RECT 56.98 15.99 114.84 16.29 ; 
            RECT 4.2 16.59 62.06 16.89 ; 
            RECT 3.2 17.19 115.84 17.49 ; 
            RECT 7.2 19.71 58.34 20.01 ; 
            RECT 60.7 19.71 111.84 20.01 ; 
            RECT 79.42 19.11 113.84 19.41 ; 
            RECT 5.2 19.11 39.62 19.41 ; 
            RECT 1.2 18.51 117.84 18.81 ; 
            RECT 7.2 25.265 73.64 25.565 ; 
            RECT 45.4 25.865 111.84 26.165 ; 
        LAYER met1 ;
            RECT 14.965 1.4 15.195 4.855 ; 
            RECT 14.92 1.24 15.24 1.56 ; 
            RECT 103.845 1.4 104.075 4.855 ; 
            RECT 103.8 1.24 104.12 1.56 ; 
            RECT 48.085 0.8 48.315 4.855 ; 
            RECT 48.04 0.64 48.36 0.96 ; 
            RECT 70.725 0.8 70.955 4.855 ; 
            RECT 70.68 0.64 71 0.96 ; 
            RECT 50.845 0.2 51.075 4.855 ; 
            RECT 50.8 0.04 51.12 0.36 ; 
            RECT 59.405 0.2 59.635 4.855 ; 
            RECT 59.36 0.04 59.68 0.36 ; 
            RECT 67.965 0.2 68.195 4.855 ; 
            RECT 67.92 0.04 68.24 0.36 ; 
            RECT 50.17 0.2 50.4 2.6 ; 
            RECT 50.125 0.04 50.445 0.36 ; 
            RECT 68.64 0.2 68.87 2.6 ; 
            RECT 68.595 0.04 68.915 0.36 ; 
            RECT 14.29 0.2 14.52 2.6 ; 
            RECT 14.245 0.04 14.565 0.36 ; 
            RECT 48.76 0.2 48.99 2.6 ; 
            RECT 48.715 0.04 49.035 0.36 ; 
            RECT 70.05 0.2 70.28 2.6 ; 
            RECT 70.005 0.04 70.325 0.36 ; 
            RECT 104.52 0.2 104.75 2.6 ; 
            RECT 104.475 0.04 104.795 0.36 ; 
            RECT 55.125 1.4 55.355 4.855 ; 
            RECT 55.08 1.24 55.4 1.56 ; 
            RECT 63.685 1.4 63.915 4.855 ; 
            RECT 63.64 1.24 63.96 1.56 ; 
            RECT 59.405 5.12 59.635 6.91 ; 
            RECT 59.36 6.75 59.68 7.07 ; 
            RECT 31.525 5.12 31.755 7.51 ; 
            RECT 31.48 7.35 31.8 7.67 ; 
            RECT 87.285 5.12 87.515 7.51 ; 
            RECT 87.24 7.35 87.56 7.67 ; 
            RECT 57.065 10.63 57.295 14.085 ; 
            RECT 57.02 10.47 57.34 10.79 ; 
            RECT 61.745 10.63 61.975 14.085 ; 
            RECT 61.7 10.47 62.02 10.79 ; 
            RECT 58.625 10.03 58.855 14.085 ; 
            RECT 58.58 9.87 58.9 10.19 ; 
            RECT 60.185 10.03 60.415 14.085 ; 
            RECT 60.14 9.87 60.46 10.19 ; 
            RECT 66.065 10.63 66.295 14.085 ; 
            RECT 66.02 10.47 66.34 10.79 ; 
            RECT 52.745 10.03 52.975 14.085 ; 
            RECT 52.7 9.87 53.02 10.19 ; 
            RECT 54.83 9.43 55.06 11.83 ; 
            RECT 54.785 9.27 55.105 9.59 ; 
            RECT 63.98 9.43 64.21 11.83 ; 
            RECT 63.935 9.27 64.255 9.59 ; 
            RECT 44.465 9.43 44.695 14.085 ; 
            RECT 44.42 9.27 44.74 9.59 ; 
            RECT 43.79 9.43 44.02 11.83 ; 
            RECT 43.745 9.27 44.065 9.59 ; 
            RECT 53.42 9.43 53.65 11.83 ; 
            RECT 53.375 9.27 53.695 9.59 ; 
            RECT 74.345 9.43 74.575 14.085 ; 
            RECT 74.3 9.27 74.62 9.59 ; 
            RECT 65.39 9.43 65.62 11.83 ; 
            RECT 65.345 9.27 65.665 9.59 ; 
            RECT 75.02 9.43 75.25 11.83 ; 
            RECT 74.975 9.27 75.295 9.59 ; 
            RECT 55.505 8.83 55.735 14.085 ; 
            RECT 55.46 8.67 55.78 8.99 ; 
            RECT 56.285 8.83 56.515 14.085 ; 
            RECT 56.24 8.67 56.56 8.99 ; 
            RECT 57.845 8.83 58.075 14.085 ; 
            RECT 57.8 8.67 58.12 8.99 ; 
            RECT 59.405 8.83 59.635 14.085 ; 
            RECT 59.36 8.67 59.68 8.99 ; 
            RECT 60.965 8.83 61.195 14.085 ; 
            RECT 60.92 8.67 61.24 8.99 ; 
            RECT 62.525 8.83 62.755 14.085 ; 
            RECT 62.48 8.67 62.8 8.99 ; 
            RECT 63.305 8.83 63.535 14.085 ; 
            RECT 63.26 8.67 63.58 8.99 ; 
            RECT 59.405 14.35 59.635 16.14 ; 
            RECT 59.36 15.98 59.68 16.3 ; 
            RECT 57.065 14.35 57.295 16.74 ; 
            RECT 57.02 16.58 57.34 16.9 ; 
            RECT 61.745 14.35 61.975 16.74 ; 
            RECT 61.7 16.58 62.02 16.9 ; 
            RECT 48.605 14.35 48.835 17.34 ; 
            RECT 48.56 17.18 48.88 17.5 ; 
            RECT 70.205 14.35 70.435 17.34 ; 
            RECT 70.16 17.18 70.48 17.5 ; 
            RECT 44.345 19.86 44.575 23.315 ; 
            RECT 44.3 19.7 44.62 20.02 ; 
            RECT 48.905 19.86 49.135 23.315 ; 
            RECT 48.86 19.7 49.18 20.02 ; 
            RECT 53.465 19.86 53.695 23.315 ; 
            RECT 53.42 19.7 53.74 20.02 ; 
            RECT 58.025 19.86 58.255 23.315 ; 
            RECT 57.98 19.7 58.3 20.02 ; 
            RECT 60.785 19.86 61.015 23.315 ; 
            RECT 60.74 19.7 61.06 20.02 ; 
            RECT 65.345 19.86 65.575 23.315 ; 
            RECT 65.3 19.7 65.62 20.02 ; 
            RECT 69.905 19.86 70.135 23.315 ; 
            RECT 69.86 19.7 70.18 20.02 ; 
            RECT 74.465 19.86 74.695 23.315 ; 
            RECT 74.42 19.7 74.74 20.02 ; 
            RECT 79.505 19.26 79.735 23.315 ; 
            RECT 79.46 19.1 79.78 19.42 ; 
            RECT 84.065 19.26 84.295 23.315 ; 
            RECT 84.02 19.1 84.34 19.42 ; 
            RECT 88.625 19.26 88.855 23.315 ; 
            RECT 88.58 19.1 88.9 19.42 ; 
            RECT 93.185 19.26 93.415 23.315 ; 
            RECT 93.14 19.1 93.46 19.42 ; 
            RECT 97.745 19.26 97.975 23.315 ; 
            RECT 97.7 19.1 98.02 19.42 ; 
            RECT 102.305 19.26 102.535 23.315 ; 
            RECT 102.26 19.1 102.58 19.42 ; 
            RECT 106.865 19.26 107.095 23.315 ; 
            RECT 106.82 19.1 107.14 19.42 ; 
            RECT 11.945 19.26 12.175 23.315 ; 
            RECT 11.9 19.1 12.22 19.42 ; 
            RECT 16.505 19.26 16.735 23.315 ; 
            RECT 16.46 19.1 16.78 19.42 ; 
            RECT 21.065 19.26 21.295 23.315 ; 
            RECT 21.02 19.1 21.34 19.42 ; 
            RECT 25.625 19.26 25.855 23.315 ; 
            RECT 25.58 19.1 25.9 19.42 ; 
            RECT 30.185 19.26 30.415 23.315 ; 
            RECT 30.14 19.1 30.46 19.42 ; 
            RECT 34.745 19.26 34.975 23.315 ; 
            RECT 34.7 19.1 35.02 19.42 ; 
            RECT 39.305 19.26 39.535 23.315 ; 
            RECT 39.26 19.1 39.58 19.42 ; 
            RECT 42.065 18.66 42.295 23.315 ; 
            RECT 42.02 18.5 42.34 18.82 ; 
            RECT 46.625 18.66 46.855 23.315 ; 
            RECT 46.58 18.5 46.9 18.82 ; 
            RECT 51.185 18.66 51.415 23.315 ; 
            RECT 51.14 18.5 51.46 18.82 ; 
            RECT 55.745 18.66 55.975 23.315 ; 
            RECT 55.7 18.5 56.02 18.82 ; 
            RECT 41.39 18.66 41.62 21.06 ; 
            RECT 41.345 18.5 41.665 18.82 ; 
            RECT 58.7 18.66 58.93 21.06 ; 
            RECT 58.655 18.5 58.975 18.82 ; 
            RECT 63.065 18.66 63.295 23.315 ; 
            RECT 63.02 18.5 63.34 18.82 ; 
            RECT 67.625 18.66 67.855 23.315 ; 
            RECT 67.58 18.5 67.9 18.82 ; 
            RECT 72.185 18.66 72.415 23.315 ; 
            RECT 72.14 18.5 72.46 18.82 ; 
            RECT 76.745 18.66 76.975 23.315 ; 
            RECT 76.7 18.5 77.02 18.82 ; 
            RECT 60.11 18.66 60.34 21.06 ; 
            RECT 60.065 18.5 60.385 18.82 ; 
            RECT 77.42 18.66 77.65 21.06 ; 
            RECT 77.375 18.5 77.695 18.82 ; 
            RECT 9.665 18.66 9.895 23.315 ; 
            RECT 9.62 18.5 9.94 18.82 ; 
            RECT 14.225 18.66 14.455 23.315 ; 
            RECT 14.18 18.5 14.5 18.82 ; 
            RECT 18.785 18.66 19.015 23.315 ; 
            RECT 18.74 18.5 19.06 18.82 ; 
            RECT 23.345 18.66 23.575 23.315 ; 
            RECT 23.3 18.5 23.62 18.82 ; 
            RECT 27.905 18.66 28.135 23.315 ; 
            RECT 27.86 18.5 28.18 18.82 ; 
            RECT 32.465 18.66 32.695 23.315 ; 
            RECT 32.42 18.5 32.74 18.82 ; 
            RECT 37.025 18.66 37.255 23.315 ; 
            RECT 36.98 18.5 37.3 18.82 ; 
            RECT 8.99 18.66 9.22 21.06 ; 
            RECT 8.945 18.5 9.265 18.82 ; 
            RECT 39.98 18.66 40.21 21.06 ; 
            RECT 39.935 18.5 40.255 18.82 ; 
            RECT 81.785 18.66 82.015 23.315 ; 
            RECT 81.74 18.5 82.06 18.82 ; 
            RECT 86.345 18.66 86.575 23.315 ; 
            RECT 86.3 18.5 86.62 18.82 ; 
            RECT 90.905 18.66 91.135 23.315 ; 
            RECT 90.86 18.5 91.18 18.82 ; 
            RECT 95.465 18.66 95.695 23.315 ; 
            RECT 95.42 18.5 95.74 18.82 ; 
            RECT 100.025 18.66 100.255 23.315 ; 
            RECT 99.98 18.5 100.3 18.82 ; 
            RECT 104.585 18.66 104.815 23.315 ; 
            RECT 104.54 18.5 104.86 18.82 ; 
            RECT 109.145 18.66 109.375 23.315 ; 
            RECT 109.1 18.5 109.42 18.82 ; 
            RECT 78.83 18.66 79.06 21.06 ; 
            RECT 78.785 18.5 79.105 18.82 ; 
            RECT 109.82 18.66 110.05 21.06 ; 
            RECT 109.775 18.5 110.095 18.82 ; 
            RECT 73.325 23.625 73.555 25.415 ; 
            RECT 73.28 25.255 73.6 25.575 ; 
            RECT 24.485 23.625 24.715 25.415 ; 
            RECT 24.44 25.255 24.76 25.575 ; 
            RECT 45.485 23.625 45.715 26.015 ; 
            RECT 45.44 25.855 45.76 26.175 ; 
            RECT 94.325 23.625 94.555 26.015 ; 
            RECT 94.28 25.855 94.6 26.175 ; 
        LAYER met3 ;
            RECT 7.2 1.2 7.6 25.615 ; 
            RECT 6.155 26.73 6.645 27.22 ; 
            RECT 6.2 0.6 6.6 26.975 ; 
            RECT 5.2 0.04 5.6 29.075 ; 
            RECT 4.2 0.04 4.6 16.94 ; 
            RECT 3.2 0.04 3.6 17.54 ; 
            RECT 115.44 17.14 115.84 17.94 ; 
            RECT 2.2 0.04 2.6 7.11 ; 
            RECT 116.44 6.71 116.84 7.51 ; 
            RECT 1.2 0.04 1.6 18.86 ; 
            RECT 117.44 7.31 117.84 18.86 ; 
            RECT 0.2 0 0.6 9.63 ; 
            RECT 118.44 0 118.84 9.63 ; 
            RECT 111.44 1.2 111.84 26.215 ; 
            RECT 112.395 26.73 112.885 27.22 ; 
            RECT 112.44 0.6 112.84 26.975 ; 
            RECT 113.44 0.04 113.84 29.075 ; 
            RECT 114.44 0.04 114.84 16.34 ; 
            RECT 59.32 1.2 59.72 9.03 ; 
            RECT 0 28.675 57.84 63.155 ; 
            RECT 61.2 28.675 119.04 63.155 ; 
        LAYER met4 ;
            RECT 6.155 26.73 6.645 27.22 ; 
            RECT 112.395 26.73 112.885 27.22 ; 
            RECT 0.14 28.815 5.14 33.815 ; 
            RECT 5.98 28.815 10.98 33.815 ; 
            RECT 11.82 28.815 16.82 33.815 ; 
            RECT 17.66 28.815 22.66 33.815 ; 
            RECT 23.5 28.815 28.5 33.815 ; 
            RECT 29.34 28.815 34.34 33.815 ; 
            RECT 35.18 28.815 40.18 33.815 ; 
            RECT 41.02 28.815 46.02 33.815 ; 
            RECT 46.86 28.815 51.86 33.815 ; 
            RECT 52.7 28.815 57.7 33.815 ; 
            RECT 0.14 34.655 5.14 39.655 ; 
            RECT 5.98 34.655 10.98 39.655 ; 
            RECT 11.82 34.655 16.82 39.655 ; 
            RECT 17.66 34.655 22.66 39.655 ; 
            RECT 23.5 34.655 28.5 39.655 ; 
            RECT 29.34 34.655 34.34 39.655 ; 
            RECT 35.18 34.655 40.18 39.655 ; 
            RECT 41.02 34.655 46.02 39.655 ; 
            RECT 46.86 34.655 51.86 39.655 ; 
            RECT 52.7 34.655 57.7 39.655 ; 
            RECT 0.14 40.495 5.14 45.495 ; 
            RECT 5.98 40.495 10.98 45.495 ; 
            RECT 11.82 40.495 16.82 45.495 ; 
            RECT 17.66 40.495 22.66 45.495 ; 
            RECT 23.5 40.495 28.5 45.495 ; 
            RECT 29.34 40.495 34.34 45.495 ; 
            RECT 35.18 40.495 40.18 45.495 ; 
            RECT 41.02 40.495 46.02 45.495 ; 
            RECT 46.86 40.495 51.86 45.495 ; 
            RECT 52.7 40.495 57.7 45.495 ; 
            RECT 0.14 46.335 5.14 51.335 ; 
            RECT 5.98 46.335 10.98 51.335 ; 
            RECT 11.82 46.335 16.82 51.335 ; 
            RECT 17.66 46.335 22.66 51.335 ; 
            RECT 23.5 46.335 28.5 51.335 ; 
            RECT 29.34 46.335 34.34 51.335 ; 
            RECT 35.18 46.335 40.18 51.335 ; 
            RECT 41.02 46.335 46.02 51.335 ; 
            RECT 46.86 46.335 51.86 51.335 ; 
            RECT 52.7 46.335 57.7 51.335 ; 
            RECT 0.14 52.175 5.14 57.175 ; 
            RECT 5.98 52.175 10.98 57.175 ; 
            RECT 11.82 52.175 16.82 57.175 ; 
            RECT 17.66 52.175 22.66 57.175 ; 
            RECT 23.5 52.175 28.5 57.175 ; 
            RECT 29.34 52.175 34.34 57.175 ; 
            RECT 35.18 52.175 40.18 57.175 ; 
            RECT 41.02 52.175 46.02 57.175 ; 
            RECT 46.86 52.175 51.86 57.175 ; 
            RECT 52.7 52.175 57.7 57.175 ; 
            RECT 0.14 58.015 5.14 63.015 ; 
            RECT 5.98 58.015 10.98 63.015 ; 
            RECT 11.82 58.015 16.82 63.015 ; 
            RECT 17.66 58.015 22.66 63.015 ; 
            RECT 23.5 58.015 28.5 63.015 ; 
            RECT 29.34 58.015 34.34 63.015 ; 
            RECT 35.18 58.015 40.18 63.015 ; 
            RECT 41.02 58.015 46.02 63.015 ; 
            RECT 0.14 57.175 46.02 63.015 ; 
            RECT 0.14 28.815 57.7 57.175 ; 
            RECT 5.9 26.475 6.9 29.815 ; 
            RECT 113.9 28.815 118.9 33.815 ; 
            RECT 108.06 28.815 113.06 33.815 ; 
            RECT 102.22 28.815 107.22 33.815 ; 
            RECT 96.38 28.815 101.38 33.815 ; 
            RECT 90.54 28.815 95.54 33.815 ; 
            RECT 84.7 28.815 89.7 33.815 ; 
            RECT 78.86 28.815 83.86 33.815 ; 
            RECT 73.02 28.815 78.02 33.815 ; 
            RECT 67.18 28.815 72.18 33.815 ; 
            RECT 61.34 28.815 66.34 33.815 ; 
            RECT 113.9 34.655 118.9 39.655 ; 
            RECT 108.06 34.655 113.06 39.655 ; 
            RECT 102.22 34.655 107.22 39.655 ; 
            RECT 96.38 34.655 101.38 39.655 ; 
            RECT 90.54 34.655 95.54 39.655 ; 
            RECT 84.7 34.655 89.7 39.655 ; 
            RECT 78.86 34.655 83.86 39.655 ; 
            RECT 73.02 34.655 78.02 39.655 ; 
            RECT 67.18 34.655 72.18 39.655 ; 
            RECT 61.34 34.655 66.34 39.655 ; 
            RECT 113.9 40.495 118.9 45.495 ; 
            RECT 108.06 40.495 113.06 45.495 ; 
            RECT 102.22 40.495 107.22 45.495 ; 
            RECT 96.38 40.495 101.38 45.495 ; 
            RECT 90.54 40.495 95.54 45.495 ; 
            RECT 84.7 40.495 89.7 45.495 ; 
            RECT 78.86 40.495 83.86 45.495 ; 
            RECT 73.02 40.495 78.02 45.495 ; 
            RECT 67.18 40.495 72.18 45.495 ; 
            RECT 61.34 40.495 66.34 45.495 ; 
            RECT 113.9 46.335 118.9 51.335 ; 
            RECT 108.06 46.335 113.06 51.335 ; 
            RECT 102.22 46.335 107.22 51.335 ; 
            RECT 96.38 46.335 101.38 51.335 ; 
            RECT 90.54 46.335 95.54 51.335 ; 
            RECT 84.7 46.335 89.7 51.335 ; 
            RECT 78.86 46.335 83.86 51.335 ; 
            RECT 73.02 46.335 78.02 51.335 ; 
            RECT 67.18 46.335 72.18 51.335 ; 
            RECT 61.34 46.335 66.34 51.335 ; 
            RECT 113.9 52.175 118.9 57.175 ; 
            RECT 108.06 52.175 113.06 57.175 ; 
            RECT 102.22 52.175 107.22 57.175 ; 
            RECT 96.38 52.175 101.38 57.175 ; 
            RECT 90.54 52.175 95.54 57.175 ; 
            RECT 84.7 52.175 89.7 57.175 ; 
            RECT 78.86 52.175 83.86 57.175 ; 
            RECT 73.02 52.175 78.02 57.175 ; 
            RECT 67.18 52.175 72.18 57.175 ; 
            RECT 61.34 52.175 66.34 57.175 ; 
            RECT 113.9 58.015 118.9 63.015 ; 
            RECT 108.06 58.015 113.06 63.015 ; 
            RECT 102.22 58.015 107.22 63.015 ; 
            RECT 96.38 58.015 101.38 63.015 ; 
            RECT 90.54 58.015 95.54 63.015 ; 
            RECT 84.7 58.015 89.7 63.015 ; 
            RECT 78.86 58.015 83.86 63.015 ; 
            RECT 73.02 58.015 78.02 63.015 ; 
            RECT 73.02 57.175 118.9 63.015 ; 
            RECT 61.34 28.815 118.9 57.175 ; 
            RECT 112.14 26.475 113.14 29.815 ; 
    END 
END ota 
END LIBRARY 

