# ota: written by kabquadsizer build from src/cells/ota.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO ota ; 
    CLASS BLOCK  ;
    FOREIGN ota 0 0 ;
    ORIGIN 0 0 ;
    SIZE 134.92 BY 56.39 ;
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.2 0.04 7.6 1.04 ; 
        END 
    END outp 
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 6.2 0.04 6.6 1.04 ; 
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
                RECT 0.2 0.04 0.6 1.04 ; 
        END 
    END vssa 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 127.32 0.04 127.72 1.04 ; 
        END 
    END outn 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 128.32 0.04 128.72 1.04 ; 
        END 
    END inn 
    OBS 
        LAYER li1 ;
            RECT 61.525 2.54 61.695 4.24 ; 
            RECT 62.305 2.54 62.475 4.24 ; 
            RECT 63.085 2.54 63.255 4.24 ; 
            RECT 63.865 2.54 64.035 4.24 ; 
            RECT 64.645 2.54 64.815 4.24 ; 
            RECT 65.425 2.54 65.595 4.24 ; 
            RECT 66.205 2.54 66.375 4.24 ; 
            RECT 66.985 2.54 67.155 4.24 ; 
            RECT 67.765 2.54 67.935 4.24 ; 
            RECT 68.545 2.54 68.715 4.24 ; 
            RECT 69.325 2.54 69.495 4.24 ; 
            RECT 70.105 2.54 70.275 4.24 ; 
            RECT 70.885 2.54 71.055 4.24 ; 
            RECT 71.665 2.54 71.835 4.24 ; 
            RECT 72.445 2.54 72.615 4.24 ; 
            RECT 73.225 2.54 73.395 4.24 ; 
            RECT 61.835 4.61 73.085 4.81 ; 
            RECT 60.85 1.77 74.07 1.94 ; 
            RECT 60.85 5.215 74.07 5.385 ; 
            RECT 60.85 1.77 61.02 5.385 ; 
            RECT 73.9 1.77 74.07 5.385 ; 
            RECT 73.085 4.04 73.395 4.81 ; 
            RECT 56.675 10.33 56.845 12.03 ; 
            RECT 60.955 10.33 61.125 12.03 ; 
            RECT 65.235 10.33 65.405 12.03 ; 
            RECT 69.515 10.33 69.685 12.03 ; 
            RECT 73.795 10.33 73.965 12.03 ; 
            RECT 78.075 10.33 78.245 12.03 ; 
            RECT 58.735 12.355 76.185 12.555 ; 
            RECT 56 9.56 78.92 9.73 ; 
            RECT 56 12.96 78.92 13.13 ; 
            RECT 56 9.56 56.17 13.13 ; 
            RECT 78.75 9.56 78.92 13.13 ; 
            RECT 42.215 10.33 42.385 12.03 ; 
            RECT 42.995 10.33 43.165 12.03 ; 
            RECT 43.775 10.33 43.945 12.03 ; 
            RECT 44.555 10.33 44.725 12.03 ; 
            RECT 45.335 10.33 45.505 12.03 ; 
            RECT 46.115 10.33 46.285 12.03 ; 
            RECT 46.895 10.33 47.065 12.03 ; 
            RECT 47.675 10.33 47.845 12.03 ; 
            RECT 48.455 10.33 48.625 12.03 ; 
            RECT 49.235 10.33 49.405 12.03 ; 
            RECT 50.015 10.33 50.185 12.03 ; 
            RECT 50.795 10.33 50.965 12.03 ; 
            RECT 51.575 10.33 51.745 12.03 ; 
            RECT 52.355 10.33 52.525 12.03 ; 
            RECT 53.135 10.33 53.305 12.03 ; 
            RECT 53.915 10.33 54.085 12.03 ; 
            RECT 42.525 12.4 53.775 12.6 ; 
            RECT 41.54 9.56 54.76 9.73 ; 
            RECT 41.54 13.005 54.76 13.175 ; 
            RECT 41.54 9.56 41.71 13.175 ; 
            RECT 54.59 9.56 54.76 13.175 ; 
            RECT 80.835 10.33 81.005 12.03 ; 
            RECT 81.615 10.33 81.785 12.03 ; 
            RECT 82.395 10.33 82.565 12.03 ; 
            RECT 83.175 10.33 83.345 12.03 ; 
            RECT 83.955 10.33 84.125 12.03 ; 
            RECT 84.735 10.33 84.905 12.03 ; 
            RECT 85.515 10.33 85.685 12.03 ; 
            RECT 86.295 10.33 86.465 12.03 ; 
            RECT 87.075 10.33 87.245 12.03 ; 
            RECT 87.855 10.33 88.025 12.03 ; 
            RECT 88.635 10.33 88.805 12.03 ; 
            RECT 89.415 10.33 89.585 12.03 ; 
            RECT 90.195 10.33 90.365 12.03 ; 
            RECT 90.975 10.33 91.145 12.03 ; 
            RECT 91.755 10.33 91.925 12.03 ; 
            RECT 92.535 10.33 92.705 12.03 ; 
            RECT 81.145 12.4 92.395 12.6 ; 
            RECT 80.16 9.56 93.38 9.73 ; 
            RECT 80.16 13.005 93.38 13.175 ; 
            RECT 80.16 9.56 80.33 13.175 ; 
            RECT 93.21 9.56 93.38 13.175 ; 
            RECT 63.475 19.605 63.645 21.305 ; 
            RECT 64.255 19.605 64.425 21.305 ; 
            RECT 65.035 19.605 65.205 21.305 ; 
            RECT 65.815 19.605 65.985 21.305 ; 
            RECT 66.595 19.605 66.765 21.305 ; 
            RECT 67.375 19.605 67.545 21.305 ; 
            RECT 68.155 19.605 68.325 21.305 ; 
            RECT 68.935 19.605 69.105 21.305 ; 
            RECT 69.715 19.605 69.885 21.305 ; 
            RECT 70.495 19.605 70.665 21.305 ; 
            RECT 71.275 19.605 71.445 21.305 ; 
            RECT 63.785 21.63 64.115 21.83 ; 
            RECT 64.565 21.63 65.675 21.83 ; 
            RECT 66.125 21.63 68.795 21.83 ; 
            RECT 69.245 21.63 70.355 21.83 ; 
            RECT 70.805 21.63 71.135 21.83 ; 
            RECT 62.8 18.835 72.12 19.005 ; 
            RECT 62.8 22.235 72.12 22.405 ; 
            RECT 62.8 18.835 62.97 22.405 ; 
            RECT 71.95 18.835 72.12 22.405 ; 
            RECT 63.475 21.105 63.785 21.83 ; 
            RECT 71.135 21.105 71.445 21.83 ; 
            RECT 52.435 19.605 52.605 21.305 ; 
            RECT 60.715 19.605 60.885 21.305 ; 
            RECT 56.495 21.63 56.825 21.83 ; 
            RECT 51.76 18.835 61.56 19.005 ; 
            RECT 51.76 22.235 61.56 22.405 ; 
            RECT 51.76 18.835 51.93 22.405 ; 
            RECT 61.39 18.835 61.56 22.405 ; 
            RECT 74.035 19.605 74.205 21.305 ; 
            RECT 82.315 19.605 82.485 21.305 ; 
            RECT 78.095 21.63 78.425 21.83 ; 
            RECT 73.36 18.835 83.16 19.005 ; 
            RECT 73.36 22.235 83.16 22.405 ; 
            RECT 73.36 18.835 73.53 22.405 ; 
            RECT 82.99 18.835 83.16 22.405 ; 
            RECT 62.815 29.435 62.985 31.135 ; 
            RECT 65.095 29.435 65.265 31.135 ; 
            RECT 67.375 29.435 67.545 31.135 ; 
            RECT 69.655 29.435 69.825 31.135 ; 
            RECT 71.935 29.435 72.105 31.135 ; 
            RECT 63.875 31.505 71.045 31.705 ; 
            RECT 62.14 28.665 72.78 28.835 ; 
            RECT 62.14 32.11 72.78 32.28 ; 
            RECT 62.14 28.665 62.31 32.28 ; 
            RECT 72.61 28.665 72.78 32.28 ; 
            RECT 44.095 29.435 44.265 31.135 ; 
            RECT 46.375 29.435 46.545 31.135 ; 
            RECT 48.655 29.435 48.825 31.135 ; 
            RECT 50.935 29.435 51.105 31.135 ; 
            RECT 53.215 29.435 53.385 31.135 ; 
            RECT 55.495 29.435 55.665 31.135 ; 
            RECT 57.775 29.435 57.945 31.135 ; 
            RECT 60.055 29.435 60.225 31.135 ; 
            RECT 45.155 31.505 50.045 31.705 ; 
            RECT 51.995 31.505 59.165 31.705 ; 
            RECT 43.42 28.665 60.9 28.835 ; 
            RECT 43.42 32.11 60.9 32.28 ; 
            RECT 43.42 28.665 43.59 32.28 ; 
            RECT 60.73 28.665 60.9 32.28 ; 
            RECT 59.165 30.935 60.225 31.705 ; 
            RECT 74.695 29.435 74.865 31.135 ; 
            RECT 76.975 29.435 77.145 31.135 ; 
            RECT 79.255 29.435 79.425 31.135 ; 
            RECT 81.535 29.435 81.705 31.135 ; 
            RECT 83.815 29.435 83.985 31.135 ; 
            RECT 86.095 29.435 86.265 31.135 ; 
            RECT 88.375 29.435 88.545 31.135 ; 
            RECT 90.655 29.435 90.825 31.135 ; 
            RECT 75.755 31.505 82.925 31.705 ; 
            RECT 84.875 31.505 89.765 31.705 ; 
            RECT 74.02 28.665 91.5 28.835 ; 
            RECT 74.02 32.11 91.5 32.28 ; 
            RECT 74.02 28.665 74.19 32.28 ; 
            RECT 91.33 28.665 91.5 32.28 ; 
            RECT 74.695 30.935 75.755 31.705 ; 
            RECT 11.695 29.435 11.865 31.135 ; 
            RECT 13.975 29.435 14.145 31.135 ; 
            RECT 16.255 29.435 16.425 31.135 ; 
            RECT 18.535 29.435 18.705 31.135 ; 
            RECT 20.815 29.435 20.985 31.135 ; 
            RECT 23.095 29.435 23.265 31.135 ; 
            RECT 25.375 29.435 25.545 31.135 ; 
            RECT 27.655 29.435 27.825 31.135 ; 
            RECT 29.935 29.435 30.105 31.135 ; 
            RECT 32.215 29.435 32.385 31.135 ; 
            RECT 34.495 29.435 34.665 31.135 ; 
            RECT 36.775 29.435 36.945 31.135 ; 
            RECT 39.055 29.435 39.225 31.135 ; 
            RECT 41.335 29.435 41.505 31.135 ; 
            RECT 12.755 31.505 40.445 31.705 ; 
            RECT 11.02 28.665 42.18 28.835 ; 
            RECT 11.02 32.11 42.18 32.28 ; 
            RECT 11.02 28.665 11.19 32.28 ; 
            RECT 42.01 28.665 42.18 32.28 ; 
            RECT 93.415 29.435 93.585 31.135 ; 
            RECT 95.695 29.435 95.865 31.135 ; 
            RECT 97.975 29.435 98.145 31.135 ; 
            RECT 100.255 29.435 100.425 31.135 ; 
            RECT 102.535 29.435 102.705 31.135 ; 
            RECT 104.815 29.435 104.985 31.135 ; 
            RECT 107.095 29.435 107.265 31.135 ; 
            RECT 109.375 29.435 109.545 31.135 ; 
            RECT 111.655 29.435 111.825 31.135 ; 
            RECT 113.935 29.435 114.105 31.135 ; 
            RECT 116.215 29.435 116.385 31.135 ; 
            RECT 118.495 29.435 118.665 31.135 ; 
            RECT 120.775 29.435 120.945 31.135 ; 
            RECT 123.055 29.435 123.225 31.135 ; 
            RECT 94.475 31.505 122.165 31.705 ; 
            RECT 92.74 28.665 123.9 28.835 ; 
            RECT 92.74 32.11 123.9 32.28 ; 
            RECT 92.74 28.665 92.91 32.28 ; 
            RECT 123.73 28.665 123.9 32.28 ; 
        LAYER met2 ;
            RECT 5.2 0.65 129.72 0.95 ; 
            RECT 4.2 0.05 130.72 0.35 ; 
            RECT 9.2 8.44 54.875 8.74 ; 
            RECT 80.045 8.44 125.72 8.74 ; 
            RECT 8.2 7.84 54.2 8.14 ; 
            RECT 80.72 7.84 126.72 8.14 ; 
            RECT 5.2 7.24 129.72 7.54 ; 
            RECT 0.2 6.64 134.72 6.94 ; 
            RECT 60.84 8.44 74.08 8.74 ; 
            RECT 5.2 13.995 129.72 14.295 ; 
            RECT 2.2 14.595 132.72 14.895 ; 
            RECT 9.2 17.715 70 18.015 ; 
            RECT 64.92 17.115 125.72 17.415 ; 
            RECT 73.92 17.715 127.72 18.015 ; 
            RECT 7.2 17.115 61 17.415 ; 
            RECT 0.2 16.515 134.72 16.815 ; 
            RECT 63.36 15.915 71.56 16.215 ; 
            RECT 64.92 23.225 128.72 23.525 ; 
            RECT 6.2 23.825 70 24.125 ; 
            RECT 3.2 24.425 131.72 24.725 ; 
            RECT 9.2 27.545 60.34 27.845 ; 
            RECT 74.58 27.545 125.72 27.845 ; 
            RECT 93.3 26.945 127.72 27.245 ; 
            RECT 7.2 26.945 41.62 27.245 ; 
            RECT 4.2 26.345 130.72 26.645 ; 
            RECT 1.2 25.745 133.72 26.045 ; 
            RECT 9.2 33.1 87.52 33.4 ; 
            RECT 47.4 33.7 125.72 34 ; 
            RECT 4.2 34.3 130.72 34.6 ; 
        LAYER met1 ;
            RECT 62.275 0.8 62.505 4.255 ; 
            RECT 62.23 0.64 62.55 0.96 ; 
            RECT 63.835 0.8 64.065 4.255 ; 
            RECT 63.79 0.64 64.11 0.96 ; 
            RECT 65.395 0.8 65.625 4.255 ; 
            RECT 65.35 0.64 65.67 0.96 ; 
            RECT 66.955 0.8 67.185 4.255 ; 
            RECT 66.91 0.64 67.23 0.96 ; 
            RECT 68.515 0.8 68.745 4.255 ; 
            RECT 68.47 0.64 68.79 0.96 ; 
            RECT 70.075 0.8 70.305 4.255 ; 
            RECT 70.03 0.64 70.35 0.96 ; 
            RECT 71.635 0.8 71.865 4.255 ; 
            RECT 71.59 0.64 71.91 0.96 ; 
            RECT 73.195 0.8 73.425 4.255 ; 
            RECT 73.15 0.64 73.47 0.96 ; 
            RECT 61.495 0.2 61.725 4.255 ; 
            RECT 61.45 0.04 61.77 0.36 ; 
            RECT 63.055 0.2 63.285 4.255 ; 
            RECT 63.01 0.04 63.33 0.36 ; 
            RECT 64.615 0.2 64.845 4.255 ; 
            RECT 64.57 0.04 64.89 0.36 ; 
            RECT 66.175 0.2 66.405 4.255 ; 
            RECT 66.13 0.04 66.45 0.36 ; 
            RECT 67.735 0.2 67.965 4.255 ; 
            RECT 67.69 0.04 68.01 0.36 ; 
            RECT 69.295 0.2 69.525 4.255 ; 
            RECT 69.25 0.04 69.57 0.36 ; 
            RECT 70.855 0.2 71.085 4.255 ; 
            RECT 70.81 0.04 71.13 0.36 ; 
            RECT 72.415 0.2 72.645 4.255 ; 
            RECT 72.37 0.04 72.69 0.36 ; 
            RECT 60.82 0.2 61.05 2 ; 
            RECT 60.775 0.04 61.095 0.36 ; 
            RECT 73.87 0.2 74.1 2 ; 
            RECT 73.825 0.04 74.145 0.36 ; 
            RECT 42.185 8.59 42.415 12.045 ; 
            RECT 42.14 8.43 42.46 8.75 ; 
            RECT 43.745 8.59 43.975 12.045 ; 
            RECT 43.7 8.43 44.02 8.75 ; 
            RECT 45.305 8.59 45.535 12.045 ; 
            RECT 45.26 8.43 45.58 8.75 ; 
            RECT 46.865 8.59 47.095 12.045 ; 
            RECT 46.82 8.43 47.14 8.75 ; 
            RECT 48.425 8.59 48.655 12.045 ; 
            RECT 48.38 8.43 48.7 8.75 ; 
            RECT 49.985 8.59 50.215 12.045 ; 
            RECT 49.94 8.43 50.26 8.75 ; 
            RECT 51.545 8.59 51.775 12.045 ; 
            RECT 51.5 8.43 51.82 8.75 ; 
            RECT 53.105 8.59 53.335 12.045 ; 
            RECT 53.06 8.43 53.38 8.75 ; 
            RECT 41.51 8.59 41.74 9.79 ; 
            RECT 41.465 8.43 41.785 8.75 ; 
            RECT 54.56 8.59 54.79 9.79 ; 
            RECT 54.515 8.43 54.835 8.75 ; 
            RECT 81.585 8.59 81.815 12.045 ; 
            RECT 81.54 8.43 81.86 8.75 ; 
            RECT 83.145 8.59 83.375 12.045 ; 
            RECT 83.1 8.43 83.42 8.75 ; 
            RECT 84.705 8.59 84.935 12.045 ; 
            RECT 84.66 8.43 84.98 8.75 ; 
            RECT 86.265 8.59 86.495 12.045 ; 
            RECT 86.22 8.43 86.54 8.75 ; 
            RECT 87.825 8.59 88.055 12.045 ; 
            RECT 87.78 8.43 88.1 8.75 ; 
            RECT 89.385 8.59 89.615 12.045 ; 
            RECT 89.34 8.43 89.66 8.75 ; 
            RECT 90.945 8.59 91.175 12.045 ; 
            RECT 90.9 8.43 91.22 8.75 ; 
            RECT 92.505 8.59 92.735 12.045 ; 
            RECT 92.46 8.43 92.78 8.75 ; 
            RECT 80.13 8.59 80.36 9.79 ; 
            RECT 80.085 8.43 80.405 8.75 ; 
            RECT 93.18 8.59 93.41 9.79 ; 
            RECT 93.135 8.43 93.455 8.75 ; 
            RECT 42.965 7.99 43.195 12.045 ; 
            RECT 42.92 7.83 43.24 8.15 ; 
            RECT 44.525 7.99 44.755 12.045 ; 
            RECT 44.48 7.83 44.8 8.15 ; 
            RECT 46.085 7.99 46.315 12.045 ; 
            RECT 46.04 7.83 46.36 8.15 ; 
            RECT 47.645 7.99 47.875 12.045 ; 
            RECT 47.6 7.83 47.92 8.15 ; 
            RECT 49.205 7.99 49.435 12.045 ; 
            RECT 49.16 7.83 49.48 8.15 ; 
            RECT 50.765 7.99 50.995 12.045 ; 
            RECT 50.72 7.83 51.04 8.15 ; 
            RECT 52.325 7.99 52.555 12.045 ; 
            RECT 52.28 7.83 52.6 8.15 ; 
            RECT 53.885 7.99 54.115 12.045 ; 
            RECT 53.84 7.83 54.16 8.15 ; 
            RECT 80.805 7.99 81.035 12.045 ; 
            RECT 80.76 7.83 81.08 8.15 ; 
            RECT 82.365 7.99 82.595 12.045 ; 
            RECT 82.32 7.83 82.64 8.15 ; 
            RECT 83.925 7.99 84.155 12.045 ; 
            RECT 83.88 7.83 84.2 8.15 ; 
            RECT 85.485 7.99 85.715 12.045 ; 
            RECT 85.44 7.83 85.76 8.15 ; 
            RECT 87.045 7.99 87.275 12.045 ; 
            RECT 87 7.83 87.32 8.15 ; 
            RECT 88.605 7.99 88.835 12.045 ; 
            RECT 88.56 7.83 88.88 8.15 ; 
            RECT 90.165 7.99 90.395 12.045 ; 
            RECT 90.12 7.83 90.44 8.15 ; 
            RECT 91.725 7.99 91.955 12.045 ; 
            RECT 91.68 7.83 92 8.15 ; 
            RECT 56.645 7.39 56.875 12.045 ; 
            RECT 56.6 7.23 56.92 7.55 ; 
            RECT 60.925 6.79 61.155 12.045 ; 
            RECT 60.88 6.63 61.2 6.95 ; 
            RECT 69.485 6.79 69.715 12.045 ; 
            RECT 69.44 6.63 69.76 6.95 ; 
            RECT 78.045 6.79 78.275 12.045 ; 
            RECT 78 6.63 78.32 6.95 ; 
            RECT 55.97 6.79 56.2 9.79 ; 
            RECT 55.925 6.63 56.245 6.95 ; 
            RECT 78.72 6.79 78.95 9.79 ; 
            RECT 78.675 6.63 78.995 6.95 ; 
            RECT 65.205 8.59 65.435 12.045 ; 
            RECT 65.16 8.43 65.48 8.75 ; 
            RECT 73.765 8.59 73.995 12.045 ; 
            RECT 73.72 8.43 74.04 8.75 ; 
            RECT 48.035 12.355 48.265 14.145 ; 
            RECT 47.99 13.985 48.31 14.305 ; 
            RECT 86.655 12.355 86.885 14.145 ; 
            RECT 86.61 13.985 86.93 14.305 ; 
            RECT 67.345 12.31 67.575 14.745 ; 
            RECT 67.3 14.585 67.62 14.905 ; 
            RECT 65.005 17.865 65.235 21.32 ; 
            RECT 64.96 17.705 65.28 18.025 ; 
            RECT 69.685 17.865 69.915 21.32 ; 
            RECT 69.64 17.705 69.96 18.025 ; 
            RECT 66.565 17.265 66.795 21.32 ; 
            RECT 66.52 17.105 66.84 17.425 ; 
            RECT 68.125 17.265 68.355 21.32 ; 
            RECT 68.08 17.105 68.4 17.425 ; 
            RECT 74.005 17.865 74.235 21.32 ; 
            RECT 73.96 17.705 74.28 18.025 ; 
            RECT 60.685 17.265 60.915 21.32 ; 
            RECT 60.64 17.105 60.96 17.425 ; 
            RECT 62.77 16.665 63 19.065 ; 
            RECT 62.725 16.505 63.045 16.825 ; 
            RECT 71.92 16.665 72.15 19.065 ; 
            RECT 71.875 16.505 72.195 16.825 ; 
            RECT 52.405 16.665 52.635 21.32 ; 
            RECT 52.36 16.505 52.68 16.825 ; 
            RECT 51.73 16.665 51.96 19.065 ; 
            RECT 51.685 16.505 52.005 16.825 ; 
            RECT 61.36 16.665 61.59 19.065 ; 
            RECT 61.315 16.505 61.635 16.825 ; 
            RECT 82.285 16.665 82.515 21.32 ; 
            RECT 82.24 16.505 82.56 16.825 ; 
            RECT 73.33 16.665 73.56 19.065 ; 
            RECT 73.285 16.505 73.605 16.825 ; 
            RECT 82.96 16.665 83.19 19.065 ; 
            RECT 82.915 16.505 83.235 16.825 ; 
            RECT 63.445 16.065 63.675 21.32 ; 
            RECT 63.4 15.905 63.72 16.225 ; 
            RECT 64.225 16.065 64.455 21.32 ; 
            RECT 64.18 15.905 64.5 16.225 ; 
            RECT 65.785 16.065 66.015 21.32 ; 
            RECT 65.74 15.905 66.06 16.225 ; 
            RECT 67.345 16.065 67.575 21.32 ; 
            RECT 67.3 15.905 67.62 16.225 ; 
            RECT 68.905 16.065 69.135 21.32 ; 
            RECT 68.86 15.905 69.18 16.225 ; 
            RECT 70.465 16.065 70.695 21.32 ; 
            RECT 70.42 15.905 70.74 16.225 ; 
            RECT 71.245 16.065 71.475 21.32 ; 
            RECT 71.2 15.905 71.52 16.225 ; 
            RECT 67.345 21.585 67.575 23.375 ; 
            RECT 67.3 23.215 67.62 23.535 ; 
            RECT 65.005 21.585 65.235 23.975 ; 
            RECT 64.96 23.815 65.28 24.135 ; 
            RECT 69.685 21.585 69.915 23.975 ; 
            RECT 69.64 23.815 69.96 24.135 ; 
            RECT 56.545 21.585 56.775 24.575 ; 
            RECT 56.5 24.415 56.82 24.735 ; 
            RECT 78.145 21.585 78.375 24.575 ; 
            RECT 78.1 24.415 78.42 24.735 ; 
            RECT 46.345 27.695 46.575 31.15 ; 
            RECT 46.3 27.535 46.62 27.855 ; 
            RECT 50.905 27.695 51.135 31.15 ; 
            RECT 50.86 27.535 51.18 27.855 ; 
            RECT 55.465 27.695 55.695 31.15 ; 
            RECT 55.42 27.535 55.74 27.855 ; 
            RECT 60.025 27.695 60.255 31.15 ; 
            RECT 59.98 27.535 60.3 27.855 ; 
            RECT 74.665 27.695 74.895 31.15 ; 
            RECT 74.62 27.535 74.94 27.855 ; 
            RECT 79.225 27.695 79.455 31.15 ; 
            RECT 79.18 27.535 79.5 27.855 ; 
            RECT 83.785 27.695 84.015 31.15 ; 
            RECT 83.74 27.535 84.06 27.855 ; 
            RECT 88.345 27.695 88.575 31.15 ; 
            RECT 88.3 27.535 88.62 27.855 ; 
            RECT 93.385 27.095 93.615 31.15 ; 
            RECT 93.34 26.935 93.66 27.255 ; 
            RECT 97.945 27.095 98.175 31.15 ; 
            RECT 97.9 26.935 98.22 27.255 ; 
            RECT 102.505 27.095 102.735 31.15 ; 
            RECT 102.46 26.935 102.78 27.255 ; 
            RECT 107.065 27.095 107.295 31.15 ; 
            RECT 107.02 26.935 107.34 27.255 ; 
            RECT 111.625 27.095 111.855 31.15 ; 
            RECT 111.58 26.935 111.9 27.255 ; 
            RECT 116.185 27.095 116.415 31.15 ; 
            RECT 116.14 26.935 116.46 27.255 ; 
            RECT 120.745 27.095 120.975 31.15 ; 
            RECT 120.7 26.935 121.02 27.255 ; 
            RECT 13.945 27.095 14.175 31.15 ; 
            RECT 13.9 26.935 14.22 27.255 ; 
            RECT 18.505 27.095 18.735 31.15 ; 
            RECT 18.46 26.935 18.78 27.255 ; 
            RECT 23.065 27.095 23.295 31.15 ; 
            RECT 23.02 26.935 23.34 27.255 ; 
            RECT 27.625 27.095 27.855 31.15 ; 
            RECT 27.58 26.935 27.9 27.255 ; 
            RECT 32.185 27.095 32.415 31.15 ; 
            RECT 32.14 26.935 32.46 27.255 ; 
            RECT 36.745 27.095 36.975 31.15 ; 
            RECT 36.7 26.935 37.02 27.255 ; 
            RECT 41.305 27.095 41.535 31.15 ; 
            RECT 41.26 26.935 41.58 27.255 ; 
            RECT 65.065 26.495 65.295 31.15 ; 
            RECT 65.02 26.335 65.34 26.655 ; 
            RECT 69.625 26.495 69.855 31.15 ; 
            RECT 69.58 26.335 69.9 26.655 ; 
            RECT 62.785 25.895 63.015 31.15 ; 
            RECT 62.74 25.735 63.06 26.055 ; 
            RECT 67.345 25.895 67.575 31.15 ; 
            RECT 67.3 25.735 67.62 26.055 ; 
            RECT 71.905 25.895 72.135 31.15 ; 
            RECT 71.86 25.735 72.18 26.055 ; 
            RECT 62.11 25.895 62.34 28.895 ; 
            RECT 62.065 25.735 62.385 26.055 ; 
            RECT 72.58 25.895 72.81 28.895 ; 
            RECT 72.535 25.735 72.855 26.055 ; 
            RECT 44.065 25.895 44.295 31.15 ; 
            RECT 44.02 25.735 44.34 26.055 ; 
            RECT 48.625 25.895 48.855 31.15 ; 
            RECT 48.58 25.735 48.9 26.055 ; 
            RECT 53.185 25.895 53.415 31.15 ; 
            RECT 53.14 25.735 53.46 26.055 ; 
            RECT 57.745 25.895 57.975 31.15 ; 
            RECT 57.7 25.735 58.02 26.055 ; 
            RECT 43.39 25.895 43.62 28.895 ; 
            RECT 43.345 25.735 43.665 26.055 ; 
            RECT 60.7 25.895 60.93 28.895 ; 
            RECT 60.655 25.735 60.975 26.055 ; 
            RECT 76.945 25.895 77.175 31.15 ; 
            RECT 76.9 25.735 77.22 26.055 ; 
            RECT 81.505 25.895 81.735 31.15 ; 
            RECT 81.46 25.735 81.78 26.055 ; 
            RECT 86.065 25.895 86.295 31.15 ; 
            RECT 86.02 25.735 86.34 26.055 ; 
            RECT 90.625 25.895 90.855 31.15 ; 
            RECT 90.58 25.735 90.9 26.055 ; 
            RECT 73.99 25.895 74.22 28.895 ; 
            RECT 73.945 25.735 74.265 26.055 ; 
            RECT 91.3 25.895 91.53 28.895 ; 
            RECT 91.255 25.735 91.575 26.055 ; 
            RECT 11.665 25.895 11.895 31.15 ; 
            RECT 11.62 25.735 11.94 26.055 ; 
            RECT 16.225 25.895 16.455 31.15 ; 
            RECT 16.18 25.735 16.5 26.055 ; 
            RECT 20.785 25.895 21.015 31.15 ; 
            RECT 20.74 25.735 21.06 26.055 ; 
            RECT 25.345 25.895 25.575 31.15 ; 
            RECT 25.3 25.735 25.62 26.055 ; 
            RECT 29.905 25.895 30.135 31.15 ; 
            RECT 29.86 25.735 30.18 26.055 ; 
            RECT 34.465 25.895 34.695 31.15 ; 
            RECT 34.42 25.735 34.74 26.055 ; 
            RECT 39.025 25.895 39.255 31.15 ; 
            RECT 38.98 25.735 39.3 26.055 ; 
            RECT 10.99 25.895 11.22 28.895 ; 
            RECT 10.945 25.735 11.265 26.055 ; 
            RECT 41.98 25.895 42.21 28.895 ; 
            RECT 41.935 25.735 42.255 26.055 ; 
            RECT 95.665 25.895 95.895 31.15 ; 
            RECT 95.62 25.735 95.94 26.055 ; 
            RECT 100.225 25.895 100.455 31.15 ; 
            RECT 100.18 25.735 100.5 26.055 ; 
            RECT 104.785 25.895 105.015 31.15 ; 
            RECT 104.74 25.735 105.06 26.055 ; 
            RECT 109.345 25.895 109.575 31.15 ; 
            RECT 109.3 25.735 109.62 26.055 ; 
            RECT 113.905 25.895 114.135 31.15 ; 
            RECT 113.86 25.735 114.18 26.055 ; 
            RECT 118.465 25.895 118.695 31.15 ; 
            RECT 118.42 25.735 118.74 26.055 ; 
            RECT 123.025 25.895 123.255 31.15 ; 
            RECT 122.98 25.735 123.3 26.055 ; 
            RECT 92.71 25.895 92.94 28.895 ; 
            RECT 92.665 25.735 92.985 26.055 ; 
            RECT 123.7 25.895 123.93 28.895 ; 
            RECT 123.655 25.735 123.975 26.055 ; 
            RECT 87.205 31.46 87.435 33.25 ; 
            RECT 87.16 33.09 87.48 33.41 ; 
            RECT 26.485 31.46 26.715 33.25 ; 
            RECT 26.44 33.09 26.76 33.41 ; 
            RECT 47.485 31.46 47.715 33.85 ; 
            RECT 47.44 33.69 47.76 34.01 ; 
            RECT 108.205 31.46 108.435 33.85 ; 
            RECT 108.16 33.69 108.48 34.01 ; 
            RECT 67.345 31.46 67.575 34.45 ; 
            RECT 67.3 34.29 67.62 34.61 ; 
        LAYER met3 ;
            RECT 9.2 8.39 9.6 33.45 ; 
            RECT 8.155 35.165 8.645 35.655 ; 
            RECT 8.2 7.79 8.6 35.41 ; 
            RECT 7.2 0.04 7.6 37.51 ; 
            RECT 6.2 0.04 6.6 24.175 ; 
            RECT 5.2 0.6 5.6 14.345 ; 
            RECT 129.32 0.6 129.72 14.345 ; 
            RECT 4.2 0 4.6 34.65 ; 
            RECT 130.32 0 130.72 34.65 ; 
            RECT 3.2 0.04 3.6 24.775 ; 
            RECT 131.32 24.375 131.72 25.175 ; 
            RECT 2.2 0.04 2.6 14.945 ; 
            RECT 132.32 14.545 132.72 15.345 ; 
            RECT 1.2 0.04 1.6 26.095 ; 
            RECT 133.32 25.695 133.72 26.495 ; 
            RECT 0.2 0.04 0.6 16.865 ; 
            RECT 134.32 6.59 134.72 16.865 ; 
            RECT 125.32 8.39 125.72 34.05 ; 
            RECT 126.275 35.165 126.765 35.655 ; 
            RECT 126.32 7.79 126.72 35.41 ; 
            RECT 127.32 0.04 127.72 37.51 ; 
            RECT 128.32 0.04 128.72 23.575 ; 
            RECT 67.26 8.39 67.66 16.265 ; 
            RECT 0 37.11 58.96 56.39 ; 
            RECT 75.96 37.11 134.92 56.39 ; 
        LAYER met4 ;
            RECT 8.155 35.165 8.645 35.655 ; 
            RECT 126.275 35.165 126.765 35.655 ; 
            RECT 0.14 37.25 19.14 56.25 ; 
            RECT 19.98 37.25 38.98 56.25 ; 
            RECT 0.14 37.25 38.98 56.25 ; 
            RECT 7.9 34.91 8.9 38.25 ; 
            RECT 115.78 37.25 134.78 56.25 ; 
            RECT 95.94 37.25 114.94 56.25 ; 
            RECT 95.94 37.25 134.78 56.25 ; 
            RECT 126.02 34.91 127.02 38.25 ; 
    END 
END ota 
END LIBRARY 

