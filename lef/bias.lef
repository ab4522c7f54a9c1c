# bias: written by kabquadsizer build from src/cells/bias.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bias ; 
    CLASS BLOCK  ;
    FOREIGN bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 101.37 BY 14.3 ;
    PIN vssa 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.925 0 1.325 1 ; 
        END 
    END vssa 
    PIN ibias 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 1.925 0 2.325 1 ; 
        END 
    END ibias 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.925 0 3.325 1 ; 
        END 
    END vcm 
    PIN vdda 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 51.285 0 51.685 1 ; 
        END 
    END vdda 
    PIN vbcm 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 52.285 0 52.685 1 ; 
        END 
    END vbcm 
    OBS 
        LAYER li1 ;
            RECT 0.92 2.54 1.09 4.24 ; 
            RECT 9.2 2.54 9.37 4.24 ; 
            RECT 17.48 2.54 17.65 4.24 ; 
            RECT 25.76 2.54 25.93 4.24 ; 
            RECT 34.04 2.54 34.21 4.24 ; 
            RECT 42.32 2.54 42.49 4.24 ; 
            RECT 50.6 2.54 50.77 4.24 ; 
            RECT 58.88 2.54 59.05 4.24 ; 
            RECT 67.16 2.54 67.33 4.24 ; 
            RECT 75.44 2.54 75.61 4.24 ; 
            RECT 83.72 2.54 83.89 4.24 ; 
            RECT 92 2.54 92.17 4.24 ; 
            RECT 100.28 2.54 100.45 4.24 ; 
            RECT 4.98 4.565 96.39 4.765 ; 
            RECT 0.245 1.77 101.125 1.94 ; 
            RECT 0.245 5.17 101.125 5.34 ; 
            RECT 0.245 1.77 0.415 5.34 ; 
            RECT 100.955 1.77 101.125 5.34 ; 
            RECT 96.39 4.04 100.45 4.765 ; 
            RECT 5.42 9.685 5.59 11.385 ; 
            RECT 6.2 9.685 6.37 11.385 ; 
            RECT 6.98 9.685 7.15 11.385 ; 
            RECT 7.76 9.685 7.93 11.385 ; 
            RECT 8.54 9.685 8.71 11.385 ; 
            RECT 5.73 11.71 6.06 11.91 ; 
            RECT 6.51 11.71 7.62 11.91 ; 
            RECT 8.07 11.71 8.4 11.91 ; 
            RECT 4.745 8.915 9.385 9.085 ; 
            RECT 4.745 12.315 9.385 12.485 ; 
            RECT 4.745 8.915 4.915 12.485 ; 
            RECT 9.215 8.915 9.385 12.485 ; 
            RECT 5.42 11.185 5.73 11.91 ; 
            RECT 8.4 11.185 8.71 11.91 ; 
            RECT 11.3 9.685 11.47 11.385 ; 
            RECT 15.58 9.685 15.75 11.385 ; 
            RECT 19.86 9.685 20.03 11.385 ; 
            RECT 13.36 11.71 17.97 11.91 ; 
            RECT 10.625 8.915 20.705 9.085 ; 
            RECT 10.625 12.315 20.705 12.485 ; 
            RECT 10.625 8.915 10.795 12.485 ; 
            RECT 20.535 8.915 20.705 12.485 ; 
            RECT 22.62 9.685 22.79 11.385 ; 
            RECT 23.4 9.685 23.57 11.385 ; 
            RECT 24.18 9.685 24.35 11.385 ; 
            RECT 24.96 9.685 25.13 11.385 ; 
            RECT 25.74 9.685 25.91 11.385 ; 
            RECT 22.93 11.71 23.26 11.91 ; 
            RECT 23.71 11.71 24.82 11.91 ; 
            RECT 25.27 11.71 25.6 11.91 ; 
            RECT 21.945 8.915 26.585 9.085 ; 
            RECT 21.945 12.315 26.585 12.485 ; 
            RECT 21.945 8.915 22.115 12.485 ; 
            RECT 26.415 8.915 26.585 12.485 ; 
            RECT 22.62 11.185 22.93 11.91 ; 
            RECT 25.6 11.185 25.91 11.91 ; 
            RECT 28.5 9.685 28.67 11.385 ; 
            RECT 30.78 9.685 30.95 11.385 ; 
            RECT 33.06 9.685 33.23 11.385 ; 
            RECT 35.34 9.685 35.51 11.385 ; 
            RECT 37.62 9.685 37.79 11.385 ; 
            RECT 39.9 9.685 40.07 11.385 ; 
            RECT 42.18 9.685 42.35 11.385 ; 
            RECT 44.46 9.685 44.63 11.385 ; 
            RECT 46.74 9.685 46.91 11.385 ; 
            RECT 49.02 9.685 49.19 11.385 ; 
            RECT 29.56 11.755 48.13 11.955 ; 
            RECT 27.825 8.915 49.865 9.085 ; 
            RECT 27.825 12.36 49.865 12.53 ; 
            RECT 27.825 8.915 27.995 12.53 ; 
            RECT 49.695 8.915 49.865 12.53 ; 
            RECT 48.13 11.185 49.19 11.955 ; 
        LAYER met2 ;
            RECT 0.13 0.65 101.24 0.95 ; 
            RECT 52.285 0.05 100.565 0.35 ; 
            RECT 0.925 7.795 26.7 8.095 ; 
            RECT 1.925 7.195 7.265 7.495 ; 
            RECT 27.71 7.795 51.685 8.095 ; 
            RECT 39.785 7.195 52.685 7.495 ; 
            RECT 5.305 6.595 11.585 6.895 ; 
            RECT 19.745 7.195 26.025 7.495 ; 
            RECT 24.065 6.595 49.305 6.895 ; 
            RECT 1.925 13.35 15.865 13.65 ; 
            RECT 2.925 13.95 24.465 14.25 ; 
        LAYER met1 ;
            RECT 0.89 0.8 1.12 4.255 ; 
            RECT 0.845 0.64 1.165 0.96 ; 
            RECT 0.215 0.8 0.445 2 ; 
            RECT 0.17 0.64 0.49 0.96 ; 
            RECT 100.925 0.8 101.155 2 ; 
            RECT 100.88 0.64 101.2 0.96 ; 
            RECT 100.25 0.2 100.48 4.255 ; 
            RECT 100.205 0.04 100.525 0.36 ; 
            RECT 4.715 7.945 4.945 9.145 ; 
            RECT 4.67 7.785 4.99 8.105 ; 
            RECT 9.185 7.945 9.415 9.145 ; 
            RECT 9.14 7.785 9.46 8.105 ; 
            RECT 15.55 7.945 15.78 11.4 ; 
            RECT 15.505 7.785 15.825 8.105 ; 
            RECT 10.595 7.945 10.825 9.145 ; 
            RECT 10.55 7.785 10.87 8.105 ; 
            RECT 20.505 7.945 20.735 9.145 ; 
            RECT 20.46 7.785 20.78 8.105 ; 
            RECT 21.915 7.945 22.145 9.145 ; 
            RECT 21.87 7.785 22.19 8.105 ; 
            RECT 26.385 7.945 26.615 9.145 ; 
            RECT 26.34 7.785 26.66 8.105 ; 
            RECT 6.95 7.345 7.18 11.4 ; 
            RECT 6.905 7.185 7.225 7.505 ; 
            RECT 28.47 7.945 28.7 11.4 ; 
            RECT 28.425 7.785 28.745 8.105 ; 
            RECT 33.03 7.945 33.26 11.4 ; 
            RECT 32.985 7.785 33.305 8.105 ; 
            RECT 37.59 7.945 37.82 11.4 ; 
            RECT 37.545 7.785 37.865 8.105 ; 
            RECT 42.15 7.945 42.38 11.4 ; 
            RECT 42.105 7.785 42.425 8.105 ; 
            RECT 46.71 7.945 46.94 11.4 ; 
            RECT 46.665 7.785 46.985 8.105 ; 
            RECT 27.795 7.945 28.025 9.145 ; 
            RECT 27.75 7.785 28.07 8.105 ; 
            RECT 49.665 7.945 49.895 9.145 ; 
            RECT 49.62 7.785 49.94 8.105 ; 
            RECT 39.87 7.345 40.1 11.4 ; 
            RECT 39.825 7.185 40.145 7.505 ; 
            RECT 5.39 6.745 5.62 11.4 ; 
            RECT 5.345 6.585 5.665 6.905 ; 
            RECT 6.17 6.745 6.4 11.4 ; 
            RECT 6.125 6.585 6.445 6.905 ; 
            RECT 7.73 6.745 7.96 11.4 ; 
            RECT 7.685 6.585 8.005 6.905 ; 
            RECT 8.51 6.745 8.74 11.4 ; 
            RECT 8.465 6.585 8.785 6.905 ; 
            RECT 11.27 6.745 11.5 11.4 ; 
            RECT 11.225 6.585 11.545 6.905 ; 
            RECT 19.83 7.345 20.06 11.4 ; 
            RECT 19.785 7.185 20.105 7.505 ; 
            RECT 22.59 7.345 22.82 11.4 ; 
            RECT 22.545 7.185 22.865 7.505 ; 
            RECT 23.37 7.345 23.6 11.4 ; 
            RECT 23.325 7.185 23.645 7.505 ; 
            RECT 24.93 7.345 25.16 11.4 ; 
            RECT 24.885 7.185 25.205 7.505 ; 
            RECT 25.71 7.345 25.94 11.4 ; 
            RECT 25.665 7.185 25.985 7.505 ; 
            RECT 24.15 6.745 24.38 11.4 ; 
            RECT 24.105 6.585 24.425 6.905 ; 
            RECT 30.75 6.745 30.98 11.4 ; 
            RECT 30.705 6.585 31.025 6.905 ; 
            RECT 35.31 6.745 35.54 11.4 ; 
            RECT 35.265 6.585 35.585 6.905 ; 
            RECT 44.43 6.745 44.66 11.4 ; 
            RECT 44.385 6.585 44.705 6.905 ; 
            RECT 48.99 6.745 49.22 11.4 ; 
            RECT 48.945 6.585 49.265 6.905 ; 
            RECT 15.55 11.665 15.78 13.5 ; 
            RECT 15.505 13.34 15.825 13.66 ; 
            RECT 6.95 11.665 7.18 14.1 ; 
            RECT 6.905 13.94 7.225 14.26 ; 
            RECT 24.15 11.665 24.38 14.1 ; 
            RECT 24.105 13.94 24.425 14.26 ; 
        LAYER met3 ;
            RECT 0.925 0 1.325 8.145 ; 
            RECT 1.925 0 2.325 13.7 ; 
            RECT 2.925 0 3.325 14.3 ; 
            RECT 51.285 0 51.685 8.145 ; 
            RECT 52.285 0 52.685 7.545 ; 
    END 
END bias 
END LIBRARY 

