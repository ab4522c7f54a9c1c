# clkgen: written by kabquadsizer build from src/cells/clkgen.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO clkgen ; 
    CLASS BLOCK  ;
    FOREIGN clkgen 0 0 ;
    ORIGIN 0 0 ;
    SIZE 76.99 BY 16.465 ;
    PIN p2d 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.67 0 3.07 1 ; 
        END 
    END p2d 
    PIN p2 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 16.495 0 16.895 1 ; 
        END 
    END p2 
    PIN p2b 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 18.09 0 18.49 1 ; 
        END 
    END p2b 
    PIN p2db 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 22.875 0 23.275 1 ; 
        END 
    END p2db 
    PIN vddd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 38.295 0 38.695 1 ; 
        END 
    END vddd 
    PIN vssa 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 39.295 0 39.695 1 ; 
        END 
    END vssa 
    PIN clk 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 40.295 0 40.695 1 ; 
        END 
    END clk 
    PIN p1db 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 53.715 0 54.115 1 ; 
        END 
    END p1db 
    PIN p1b 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 58.965 0 59.365 1 ; 
        END 
    END p1b 
    PIN p1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 60.095 0 60.495 1 ; 
        END 
    END p1 
    PIN p1d 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 73.92 0 74.32 1 ; 
        END 
    END p1d 
    OBS 
        LAYER li1 ;
            RECT 0.975 3.63 1.145 3.97 ; 
            RECT 1.405 3.63 1.575 3.97 ; 
            RECT 1.11 4.185 1.44 4.385 ; 
            RECT 0.3 2.97 2.25 3.14 ; 
            RECT 0.3 4.79 2.25 4.96 ; 
            RECT 0.3 2.97 0.47 4.96 ; 
            RECT 2.08 2.97 2.25 4.96 ; 
            RECT 4.165 3.63 4.335 3.97 ; 
            RECT 4.595 3.63 4.765 3.97 ; 
            RECT 4.3 4.185 4.63 4.385 ; 
            RECT 3.49 2.97 5.44 3.14 ; 
            RECT 3.49 4.79 5.44 4.96 ; 
            RECT 3.49 2.97 3.66 4.96 ; 
            RECT 5.27 2.97 5.44 4.96 ; 
            RECT 7.355 3.63 7.525 3.97 ; 
            RECT 13.635 3.63 13.805 3.97 ; 
            RECT 10.415 4.185 10.745 4.385 ; 
            RECT 6.68 2.97 14.48 3.14 ; 
            RECT 6.68 4.79 14.48 4.96 ; 
            RECT 6.68 2.97 6.85 4.96 ; 
            RECT 14.31 2.97 14.48 4.96 ; 
            RECT 16.395 3.63 16.565 3.97 ; 
            RECT 16.825 3.63 16.995 3.97 ; 
            RECT 16.53 4.185 16.86 4.385 ; 
            RECT 15.72 2.97 17.67 3.14 ; 
            RECT 15.72 4.79 17.67 4.96 ; 
            RECT 15.72 2.97 15.89 4.96 ; 
            RECT 17.5 2.97 17.67 4.96 ; 
            RECT 19.585 3.63 19.755 3.97 ; 
            RECT 20.015 3.63 20.185 3.97 ; 
            RECT 19.72 4.185 20.05 4.385 ; 
            RECT 18.91 2.97 20.86 3.14 ; 
            RECT 18.91 4.79 20.86 4.96 ; 
            RECT 18.91 2.97 19.08 4.96 ; 
            RECT 20.69 2.97 20.86 4.96 ; 
            RECT 22.775 3.63 22.945 3.97 ; 
            RECT 29.055 3.63 29.225 3.97 ; 
            RECT 25.835 4.185 26.165 4.385 ; 
            RECT 22.1 2.97 29.9 3.14 ; 
            RECT 22.1 4.79 29.9 4.96 ; 
            RECT 22.1 2.97 22.27 4.96 ; 
            RECT 29.73 2.97 29.9 4.96 ; 
            RECT 31.815 3.67 31.985 4.35 ; 
            RECT 32.245 3.67 32.415 4.35 ; 
            RECT 31.95 4.605 32.28 4.805 ; 
            RECT 31.14 2.97 33.09 3.14 ; 
            RECT 31.14 5.21 33.09 5.38 ; 
            RECT 31.14 2.97 31.31 5.38 ; 
            RECT 32.92 2.97 33.09 5.38 ; 
            RECT 35.005 3.67 35.175 4.35 ; 
            RECT 35.435 3.67 35.605 4.35 ; 
            RECT 35.14 4.605 35.47 4.805 ; 
            RECT 34.33 2.97 36.28 3.14 ; 
            RECT 34.33 5.21 36.28 5.38 ; 
            RECT 34.33 2.97 34.5 5.38 ; 
            RECT 36.11 2.97 36.28 5.38 ; 
            RECT 38.195 3.63 38.365 3.97 ; 
            RECT 38.625 3.63 38.795 3.97 ; 
            RECT 38.33 4.185 38.66 4.385 ; 
            RECT 37.52 2.97 39.47 3.14 ; 
            RECT 37.52 4.79 39.47 4.96 ; 
            RECT 37.52 2.97 37.69 4.96 ; 
            RECT 39.3 2.97 39.47 4.96 ; 
            RECT 41.385 3.67 41.555 4.35 ; 
            RECT 41.815 3.67 41.985 4.35 ; 
            RECT 41.52 4.605 41.85 4.805 ; 
            RECT 40.71 2.97 42.66 3.14 ; 
            RECT 40.71 5.21 42.66 5.38 ; 
            RECT 40.71 2.97 40.88 5.38 ; 
            RECT 42.49 2.97 42.66 5.38 ; 
            RECT 44.575 3.67 44.745 4.35 ; 
            RECT 45.005 3.67 45.175 4.35 ; 
            RECT 44.71 4.605 45.04 4.805 ; 
            RECT 43.9 2.97 45.85 3.14 ; 
            RECT 43.9 5.21 45.85 5.38 ; 
            RECT 43.9 2.97 44.07 5.38 ; 
            RECT 45.68 2.97 45.85 5.38 ; 
            RECT 47.765 3.63 47.935 3.97 ; 
            RECT 54.045 3.63 54.215 3.97 ; 
            RECT 50.825 4.185 51.155 4.385 ; 
            RECT 47.09 2.97 54.89 3.14 ; 
            RECT 47.09 4.79 54.89 4.96 ; 
            RECT 47.09 2.97 47.26 4.96 ; 
            RECT 54.72 2.97 54.89 4.96 ; 
            RECT 56.805 3.63 56.975 3.97 ; 
            RECT 57.235 3.63 57.405 3.97 ; 
            RECT 56.94 4.185 57.27 4.385 ; 
            RECT 56.13 2.97 58.08 3.14 ; 
            RECT 56.13 4.79 58.08 4.96 ; 
            RECT 56.13 2.97 56.3 4.96 ; 
            RECT 57.91 2.97 58.08 4.96 ; 
            RECT 59.995 3.63 60.165 3.97 ; 
            RECT 60.425 3.63 60.595 3.97 ; 
            RECT 60.13 4.185 60.46 4.385 ; 
            RECT 59.32 2.97 61.27 3.14 ; 
            RECT 59.32 4.79 61.27 4.96 ; 
            RECT 59.32 2.97 59.49 4.96 ; 
            RECT 61.1 2.97 61.27 4.96 ; 
            RECT 63.185 3.63 63.355 3.97 ; 
            RECT 69.465 3.63 69.635 3.97 ; 
            RECT 66.245 4.185 66.575 4.385 ; 
            RECT 62.51 2.97 70.31 3.14 ; 
            RECT 62.51 4.79 70.31 4.96 ; 
            RECT 62.51 2.97 62.68 4.96 ; 
            RECT 70.14 2.97 70.31 4.96 ; 
            RECT 72.225 3.63 72.395 3.97 ; 
            RECT 72.655 3.63 72.825 3.97 ; 
            RECT 72.36 4.185 72.69 4.385 ; 
            RECT 71.55 2.97 73.5 3.14 ; 
            RECT 71.55 4.79 73.5 4.96 ; 
            RECT 71.55 2.97 71.72 4.96 ; 
            RECT 73.33 2.97 73.5 4.96 ; 
            RECT 75.415 3.63 75.585 3.97 ; 
            RECT 75.845 3.63 76.015 3.97 ; 
            RECT 75.55 4.185 75.88 4.385 ; 
            RECT 74.74 2.97 76.69 3.14 ; 
            RECT 74.74 4.79 76.69 4.96 ; 
            RECT 74.74 2.97 74.91 4.96 ; 
            RECT 76.52 2.97 76.69 4.96 ; 
            RECT 0.975 12.34 1.145 13.02 ; 
            RECT 1.405 12.34 1.575 13.02 ; 
            RECT 1.11 13.32 1.44 13.52 ; 
            RECT 0.3 11.64 2.25 11.81 ; 
            RECT 0.3 13.925 2.25 14.095 ; 
            RECT 0.3 11.64 0.47 14.095 ; 
            RECT 2.08 11.64 2.25 14.095 ; 
            RECT 4.165 12.34 4.335 13.02 ; 
            RECT 4.595 12.34 4.765 13.02 ; 
            RECT 4.3 13.32 4.63 13.52 ; 
            RECT 3.49 11.64 5.44 11.81 ; 
            RECT 3.49 13.925 5.44 14.095 ; 
            RECT 3.49 11.64 3.66 14.095 ; 
            RECT 5.27 11.64 5.44 14.095 ; 
            RECT 7.355 12.3 7.525 12.64 ; 
            RECT 13.635 12.3 13.805 12.64 ; 
            RECT 10.415 12.9 10.745 13.1 ; 
            RECT 6.68 11.64 14.48 11.81 ; 
            RECT 6.68 13.505 14.48 13.675 ; 
            RECT 6.68 11.64 6.85 13.675 ; 
            RECT 14.31 11.64 14.48 13.675 ; 
            RECT 16.395 12.34 16.565 13.02 ; 
            RECT 16.825 12.34 16.995 13.02 ; 
            RECT 16.53 13.32 16.86 13.52 ; 
            RECT 15.72 11.64 17.67 11.81 ; 
            RECT 15.72 13.925 17.67 14.095 ; 
            RECT 15.72 11.64 15.89 14.095 ; 
            RECT 17.5 11.64 17.67 14.095 ; 
            RECT 19.585 12.34 19.755 13.02 ; 
            RECT 20.015 12.34 20.185 13.02 ; 
            RECT 19.72 13.32 20.05 13.52 ; 
            RECT 18.91 11.64 20.86 11.81 ; 
            RECT 18.91 13.925 20.86 14.095 ; 
            RECT 18.91 11.64 19.08 14.095 ; 
            RECT 20.69 11.64 20.86 14.095 ; 
            RECT 22.775 12.3 22.945 12.64 ; 
            RECT 29.055 12.3 29.225 12.64 ; 
            RECT 25.835 12.9 26.165 13.1 ; 
            RECT 22.1 11.64 29.9 11.81 ; 
            RECT 22.1 13.505 29.9 13.675 ; 
            RECT 22.1 11.64 22.27 13.675 ; 
            RECT 29.73 11.64 29.9 13.675 ; 
            RECT 31.815 12.34 31.985 13.02 ; 
            RECT 32.245 12.34 32.415 13.02 ; 
            RECT 31.95 13.32 32.28 13.52 ; 
            RECT 31.14 11.64 33.09 11.81 ; 
            RECT 31.14 13.925 33.09 14.095 ; 
            RECT 31.14 11.64 31.31 14.095 ; 
            RECT 32.92 11.64 33.09 14.095 ; 
            RECT 35.005 12.34 35.175 13.02 ; 
            RECT 35.435 12.34 35.605 13.02 ; 
            RECT 35.14 13.32 35.47 13.52 ; 
            RECT 34.33 11.64 36.28 11.81 ; 
            RECT 34.33 13.925 36.28 14.095 ; 
            RECT 34.33 11.64 34.5 14.095 ; 
            RECT 36.11 11.64 36.28 14.095 ; 
            RECT 38.195 12.34 38.365 13.02 ; 
            RECT 38.625 12.34 38.795 13.02 ; 
            RECT 38.33 13.32 38.66 13.52 ; 
            RECT 37.52 11.64 39.47 11.81 ; 
            RECT 37.52 13.925 39.47 14.095 ; 
            RECT 37.52 11.64 37.69 14.095 ; 
            RECT 39.3 11.64 39.47 14.095 ; 
            RECT 41.385 12.34 41.555 13.02 ; 
            RECT 41.815 12.34 41.985 13.02 ; 
            RECT 41.52 13.32 41.85 13.52 ; 
            RECT 40.71 11.64 42.66 11.81 ; 
            RECT 40.71 13.925 42.66 14.095 ; 
            RECT 40.71 11.64 40.88 14.095 ; 
            RECT 42.49 11.64 42.66 14.095 ; 
            RECT 44.575 12.34 44.745 13.02 ; 
            RECT 45.005 12.34 45.175 13.02 ; 
            RECT 44.71 13.32 45.04 13.52 ; 
            RECT 43.9 11.64 45.85 11.81 ; 
            RECT 43.9 13.925 45.85 14.095 ; 
            RECT 43.9 11.64 44.07 14.095 ; 
            RECT 45.68 11.64 45.85 14.095 ; 
            RECT 47.765 12.3 47.935 12.64 ; 
            RECT 54.045 12.3 54.215 12.64 ; 
            RECT 50.825 12.9 51.155 13.1 ; 
            RECT 47.09 11.64 54.89 11.81 ; 
            RECT 47.09 13.505 54.89 13.675 ; 
            RECT 47.09 11.64 47.26 13.675 ; 
            RECT 54.72 11.64 54.89 13.675 ; 
            RECT 56.805 12.34 56.975 13.02 ; 
            RECT 57.235 12.34 57.405 13.02 ; 
            RECT 56.94 13.32 57.27 13.52 ; 
            RECT 56.13 11.64 58.08 11.81 ; 
            RECT 56.13 13.925 58.08 14.095 ; 
            RECT 56.13 11.64 56.3 14.095 ; 
            RECT 57.91 11.64 58.08 14.095 ; 
            RECT 59.995 12.34 60.165 13.02 ; 
            RECT 60.425 12.34 60.595 13.02 ; 
            RECT 60.13 13.32 60.46 13.52 ; 
            RECT 59.32 11.64 61.27 11.81 ; 
            RECT 59.32 13.925 61.27 14.095 ; 
            RECT 59.32 11.64 59.49 14.095 ; 
            RECT 61.1 11.64 61.27 14.095 ; 
            RECT 63.185 12.3 63.355 12.64 ; 
            RECT 69.465 12.3 69.635 12.64 ; 
            RECT 66.245 12.9 66.575 13.1 ; 
            RECT 62.51 11.64 70.31 11.81 ; 
            RECT 62.51 13.505 70.31 13.675 ; 
            RECT 62.51 11.64 62.68 13.675 ; 
            RECT 70.14 11.64 70.31 13.675 ; 
            RECT 72.225 12.34 72.395 13.02 ; 
            RECT 72.655 12.34 72.825 13.02 ; 
            RECT 72.36 13.32 72.69 13.52 ; 
            RECT 71.55 11.64 73.5 11.81 ; 
            RECT 71.55 13.925 73.5 14.095 ; 
            RECT 71.55 11.64 71.72 14.095 ; 
            RECT 73.33 11.64 73.5 14.095 ; 
            RECT 75.415 12.34 75.585 13.02 ; 
            RECT 75.845 12.34 76.015 13.02 ; 
            RECT 75.55 13.32 75.88 13.52 ; 
            RECT 74.74 11.64 76.69 11.81 ; 
            RECT 74.74 13.925 76.69 14.095 ; 
            RECT 74.74 11.64 74.91 14.095 ; 
            RECT 76.52 11.64 76.69 14.095 ; 
        LAYER met2 ;
            RECT 2.67 1.85 4.88 2.15 ; 
            RECT 1.29 1.25 23.275 1.55 ; 
            RECT 0.185 0.65 76.805 0.95 ; 
            RECT 7.32 1.85 13.92 2.15 ; 
            RECT 19.09 1.85 29.34 2.15 ; 
            RECT 16.495 1.85 17.11 2.15 ; 
            RECT 18.09 0.05 20.3 0.35 ; 
            RECT 30.745 1.85 35.72 2.15 ; 
            RECT 53.715 1.85 76.13 2.15 ; 
            RECT 32.13 1.25 35.29 1.55 ; 
            RECT 36.7 1.85 38.91 2.15 ; 
            RECT 41.7 1.85 46.245 2.15 ; 
            RECT 41.27 1.25 45.29 1.55 ; 
            RECT 53.93 1.25 58.365 1.55 ; 
            RECT 57.12 0.05 59.365 0.35 ; 
            RECT 60.095 1.25 60.71 1.55 ; 
            RECT 69.265 1.25 69.75 1.55 ; 
            RECT 72.54 1.25 74.32 1.55 ; 
            RECT 1.075 6.2 3.07 6.5 ; 
            RECT 22.875 6.2 45.075 6.5 ; 
            RECT 4.265 6.2 7.72 6.5 ; 
            RECT 10.38 6.2 20.085 6.5 ; 
            RECT 16.495 6.8 18.49 7.1 ; 
            RECT 25.8 6.8 31.145 7.1 ; 
            RECT 31.915 6.8 54.115 7.1 ; 
            RECT 35.105 7.4 37.1 7.7 ; 
            RECT 38.295 7.4 41.885 7.7 ; 
            RECT 45.845 6.2 51.19 6.5 ; 
            RECT 56.905 6.2 66.61 6.5 ; 
            RECT 58.965 6.8 60.495 7.1 ; 
            RECT 69.265 6.2 72.725 6.5 ; 
            RECT 73.92 6.2 75.915 6.5 ; 
            RECT 2.67 10.52 4.88 10.82 ; 
            RECT 1.29 9.92 23.275 10.22 ; 
            RECT 0.185 9.32 76.805 9.62 ; 
            RECT 7.32 10.52 13.92 10.82 ; 
            RECT 19.09 10.52 29.34 10.82 ; 
            RECT 16.495 10.52 17.11 10.82 ; 
            RECT 18.09 8.72 20.3 9.02 ; 
            RECT 30.745 10.52 35.72 10.82 ; 
            RECT 53.715 10.52 76.13 10.82 ; 
            RECT 36.7 10.52 38.91 10.82 ; 
            RECT 41.7 10.52 46.245 10.82 ; 
            RECT 53.93 9.92 58.365 10.22 ; 
            RECT 57.12 8.72 59.365 9.02 ; 
            RECT 60.095 9.92 60.71 10.22 ; 
            RECT 69.265 9.92 69.75 10.22 ; 
            RECT 72.54 9.92 74.32 10.22 ; 
            RECT 1.075 14.915 3.07 15.215 ; 
            RECT 22.875 14.915 45.075 15.215 ; 
            RECT 4.265 14.915 7.72 15.215 ; 
            RECT 10.38 14.915 20.085 15.215 ; 
            RECT 16.495 15.515 18.49 15.815 ; 
            RECT 25.8 15.515 31.145 15.815 ; 
            RECT 31.915 15.515 54.115 15.815 ; 
            RECT 35.105 16.115 37.1 16.415 ; 
            RECT 38.295 16.115 41.885 16.415 ; 
            RECT 45.845 14.915 51.19 15.215 ; 
            RECT 56.905 14.915 66.61 15.215 ; 
            RECT 58.965 15.515 60.495 15.815 ; 
            RECT 69.265 14.915 72.725 15.215 ; 
            RECT 73.92 14.915 75.915 15.215 ; 
        LAYER met1 ;
            RECT 4.565 2 4.795 3.945 ; 
            RECT 4.52 1.84 4.84 2.16 ; 
            RECT 1.375 1.4 1.605 3.945 ; 
            RECT 1.33 1.24 1.65 1.56 ; 
            RECT 0.945 0.8 1.175 3.945 ; 
            RECT 0.9 0.64 1.22 0.96 ; 
            RECT 0.27 0.8 0.5 3.2 ; 
            RECT 0.225 0.64 0.545 0.96 ; 
            RECT 2.05 0.8 2.28 3.2 ; 
            RECT 2.005 0.64 2.325 0.96 ; 
            RECT 4.135 0.8 4.365 3.945 ; 
            RECT 4.09 0.64 4.41 0.96 ; 
            RECT 3.46 0.8 3.69 3.2 ; 
            RECT 3.415 0.64 3.735 0.96 ; 
            RECT 5.24 0.8 5.47 3.2 ; 
            RECT 5.195 0.64 5.515 0.96 ; 
            RECT 7.325 0.8 7.555 3.945 ; 
            RECT 7.28 0.64 7.6 0.96 ; 
            RECT 6.65 0.8 6.88 3.2 ; 
            RECT 6.605 0.64 6.925 0.96 ; 
            RECT 14.28 0.8 14.51 3.2 ; 
            RECT 14.235 0.64 14.555 0.96 ; 
            RECT 16.365 0.8 16.595 3.945 ; 
            RECT 16.32 0.64 16.64 0.96 ; 
            RECT 15.69 0.8 15.92 3.2 ; 
            RECT 15.645 0.64 15.965 0.96 ; 
            RECT 17.47 0.8 17.7 3.2 ; 
            RECT 17.425 0.64 17.745 0.96 ; 
            RECT 19.555 0.8 19.785 3.945 ; 
            RECT 19.51 0.64 19.83 0.96 ; 
            RECT 18.88 0.8 19.11 3.2 ; 
            RECT 18.835 0.64 19.155 0.96 ; 
            RECT 20.66 0.8 20.89 3.2 ; 
            RECT 20.615 0.64 20.935 0.96 ; 
            RECT 22.745 0.8 22.975 3.945 ; 
            RECT 22.7 0.64 23.02 0.96 ; 
            RECT 22.07 0.8 22.3 3.2 ; 
            RECT 22.025 0.64 22.345 0.96 ; 
            RECT 29.7 0.8 29.93 3.2 ; 
            RECT 29.655 0.64 29.975 0.96 ; 
            RECT 31.785 0.8 32.015 4.335 ; 
            RECT 31.74 0.64 32.06 0.96 ; 
            RECT 31.11 0.8 31.34 3.2 ; 
            RECT 31.065 0.64 31.385 0.96 ; 
            RECT 32.89 0.8 33.12 3.2 ; 
            RECT 32.845 0.64 33.165 0.96 ; 
            RECT 34.3 0.8 34.53 3.2 ; 
            RECT 34.255 0.64 34.575 0.96 ; 
            RECT 36.08 0.8 36.31 3.2 ; 
            RECT 36.035 0.64 36.355 0.96 ; 
            RECT 38.165 0.8 38.395 3.945 ; 
            RECT 38.12 0.64 38.44 0.96 ; 
            RECT 37.49 0.8 37.72 3.2 ; 
            RECT 37.445 0.64 37.765 0.96 ; 
            RECT 39.27 0.8 39.5 3.2 ; 
            RECT 39.225 0.64 39.545 0.96 ; 
            RECT 40.68 0.8 40.91 3.2 ; 
            RECT 40.635 0.64 40.955 0.96 ; 
            RECT 42.46 0.8 42.69 3.2 ; 
            RECT 42.415 0.64 42.735 0.96 ; 
            RECT 44.545 0.8 44.775 4.335 ; 
            RECT 44.5 0.64 44.82 0.96 ; 
            RECT 43.87 0.8 44.1 3.2 ; 
            RECT 43.825 0.64 44.145 0.96 ; 
            RECT 45.65 0.8 45.88 3.2 ; 
            RECT 45.605 0.64 45.925 0.96 ; 
            RECT 47.735 0.8 47.965 3.945 ; 
            RECT 47.69 0.64 48.01 0.96 ; 
            RECT 47.06 0.8 47.29 3.2 ; 
            RECT 47.015 0.64 47.335 0.96 ; 
            RECT 54.69 0.8 54.92 3.2 ; 
            RECT 54.645 0.64 54.965 0.96 ; 
            RECT 56.775 0.8 57.005 3.945 ; 
            RECT 56.73 0.64 57.05 0.96 ; 
            RECT 56.1 0.8 56.33 3.2 ; 
            RECT 56.055 0.64 56.375 0.96 ; 
            RECT 57.88 0.8 58.11 3.2 ; 
            RECT 57.835 0.64 58.155 0.96 ; 
            RECT 59.965 0.8 60.195 3.945 ; 
            RECT 59.92 0.64 60.24 0.96 ; 
            RECT 59.29 0.8 59.52 3.2 ; 
            RECT 59.245 0.64 59.565 0.96 ; 
            RECT 61.07 0.8 61.3 3.2 ; 
            RECT 61.025 0.64 61.345 0.96 ; 
            RECT 63.155 0.8 63.385 3.945 ; 
            RECT 63.11 0.64 63.43 0.96 ; 
            RECT 62.48 0.8 62.71 3.2 ; 
            RECT 62.435 0.64 62.755 0.96 ; 
            RECT 70.11 0.8 70.34 3.2 ; 
            RECT 70.065 0.64 70.385 0.96 ; 
            RECT 72.195 0.8 72.425 3.945 ; 
            RECT 72.15 0.64 72.47 0.96 ; 
            RECT 71.52 0.8 71.75 3.2 ; 
            RECT 71.475 0.64 71.795 0.96 ; 
            RECT 73.3 0.8 73.53 3.2 ; 
            RECT 73.255 0.64 73.575 0.96 ; 
            RECT 75.385 0.8 75.615 3.945 ; 
            RECT 75.34 0.64 75.66 0.96 ; 
            RECT 74.71 0.8 74.94 3.2 ; 
            RECT 74.665 0.64 74.985 0.96 ; 
            RECT 76.49 0.8 76.72 3.2 ; 
            RECT 76.445 0.64 76.765 0.96 ; 
            RECT 13.605 2 13.835 3.945 ; 
            RECT 13.56 1.84 13.88 2.16 ; 
            RECT 29.025 2 29.255 3.945 ; 
            RECT 28.98 1.84 29.3 2.16 ; 
            RECT 16.795 2 17.025 3.945 ; 
            RECT 16.75 1.84 17.07 2.16 ; 
            RECT 19.985 0.2 20.215 3.945 ; 
            RECT 19.94 0.04 20.26 0.36 ; 
            RECT 35.405 2 35.635 4.335 ; 
            RECT 35.36 1.84 35.68 2.16 ; 
            RECT 75.815 2 76.045 3.945 ; 
            RECT 75.77 1.84 76.09 2.16 ; 
            RECT 32.215 1.4 32.445 4.335 ; 
            RECT 32.17 1.24 32.49 1.56 ; 
            RECT 34.975 1.4 35.205 4.335 ; 
            RECT 34.93 1.24 35.25 1.56 ; 
            RECT 38.595 2 38.825 3.945 ; 
            RECT 38.55 1.84 38.87 2.16 ; 
            RECT 41.785 2 42.015 4.335 ; 
            RECT 41.74 1.84 42.06 2.16 ; 
            RECT 41.355 1.4 41.585 4.335 ; 
            RECT 41.31 1.24 41.63 1.56 ; 
            RECT 44.975 1.4 45.205 4.335 ; 
            RECT 44.93 1.24 45.25 1.56 ; 
            RECT 54.015 1.4 54.245 3.945 ; 
            RECT 53.97 1.24 54.29 1.56 ; 
            RECT 57.205 0.2 57.435 3.945 ; 
            RECT 57.16 0.04 57.48 0.36 ; 
            RECT 60.395 1.4 60.625 3.945 ; 
            RECT 60.35 1.24 60.67 1.56 ; 
            RECT 69.435 1.4 69.665 3.945 ; 
            RECT 69.39 1.24 69.71 1.56 ; 
            RECT 72.625 1.4 72.855 3.945 ; 
            RECT 72.58 1.24 72.9 1.56 ; 
            RECT 1.16 4.14 1.39 6.35 ; 
            RECT 1.115 6.19 1.435 6.51 ; 
            RECT 44.76 4.56 44.99 6.35 ; 
            RECT 44.715 6.19 45.035 6.51 ; 
            RECT 4.35 4.14 4.58 6.35 ; 
            RECT 4.305 6.19 4.625 6.51 ; 
            RECT 10.465 4.14 10.695 6.35 ; 
            RECT 10.42 6.19 10.74 6.51 ; 
            RECT 19.77 4.14 20 6.35 ; 
            RECT 19.725 6.19 20.045 6.51 ; 
            RECT 16.58 4.14 16.81 6.95 ; 
            RECT 16.535 6.79 16.855 7.11 ; 
            RECT 25.885 4.14 26.115 6.95 ; 
            RECT 25.84 6.79 26.16 7.11 ; 
            RECT 32 4.56 32.23 6.95 ; 
            RECT 31.955 6.79 32.275 7.11 ; 
            RECT 35.19 4.56 35.42 7.55 ; 
            RECT 35.145 7.39 35.465 7.71 ; 
            RECT 38.38 4.14 38.61 7.55 ; 
            RECT 38.335 7.39 38.655 7.71 ; 
            RECT 41.57 4.56 41.8 7.55 ; 
            RECT 41.525 7.39 41.845 7.71 ; 
            RECT 50.875 4.14 51.105 6.35 ; 
            RECT 50.83 6.19 51.15 6.51 ; 
            RECT 56.99 4.14 57.22 6.35 ; 
            RECT 56.945 6.19 57.265 6.51 ; 
            RECT 66.295 4.14 66.525 6.35 ; 
            RECT 66.25 6.19 66.57 6.51 ; 
            RECT 60.18 4.14 60.41 6.95 ; 
            RECT 60.135 6.79 60.455 7.11 ; 
            RECT 72.41 4.14 72.64 6.35 ; 
            RECT 72.365 6.19 72.685 6.51 ; 
            RECT 75.6 4.14 75.83 6.35 ; 
            RECT 75.555 6.19 75.875 6.51 ; 
            RECT 4.565 10.67 4.795 13.005 ; 
            RECT 4.52 10.51 4.84 10.83 ; 
            RECT 1.375 10.07 1.605 13.005 ; 
            RECT 1.33 9.91 1.65 10.23 ; 
            RECT 0.945 9.47 1.175 13.005 ; 
            RECT 0.9 9.31 1.22 9.63 ; 
            RECT 0.27 9.47 0.5 11.87 ; 
            RECT 0.225 9.31 0.545 9.63 ; 
            RECT 2.05 9.47 2.28 11.87 ; 
            RECT 2.005 9.31 2.325 9.63 ; 
            RECT 4.135 9.47 4.365 13.005 ; 
            RECT 4.09 9.31 4.41 9.63 ; 
            RECT 3.46 9.47 3.69 11.87 ; 
            RECT 3.415 9.31 3.735 9.63 ; 
            RECT 5.24 9.47 5.47 11.87 ; 
            RECT 5.195 9.31 5.515 9.63 ; 
            RECT 7.325 9.47 7.555 12.615 ; 
            RECT 7.28 9.31 7.6 9.63 ; 
            RECT 6.65 9.47 6.88 11.87 ; 
            RECT 6.605 9.31 6.925 9.63 ; 
            RECT 14.28 9.47 14.51 11.87 ; 
            RECT 14.235 9.31 14.555 9.63 ; 
            RECT 16.365 9.47 16.595 13.005 ; 
            RECT 16.32 9.31 16.64 9.63 ; 
            RECT 15.69 9.47 15.92 11.87 ; 
            RECT 15.645 9.31 15.965 9.63 ; 
            RECT 17.47 9.47 17.7 11.87 ; 
            RECT 17.425 9.31 17.745 9.63 ; 
            RECT 19.555 9.47 19.785 13.005 ; 
            RECT 19.51 9.31 19.83 9.63 ; 
            RECT 18.88 9.47 19.11 11.87 ; 
            RECT 18.835 9.31 19.155 9.63 ; 
            RECT 20.66 9.47 20.89 11.87 ; 
            RECT 20.615 9.31 20.935 9.63 ; 
            RECT 22.745 9.47 22.975 12.615 ; 
            RECT 22.7 9.31 23.02 9.63 ; 
            RECT 22.07 9.47 22.3 11.87 ; 
            RECT 22.025 9.31 22.345 9.63 ; 
            RECT 29.7 9.47 29.93 11.87 ; 
            RECT 29.655 9.31 29.975 9.63 ; 
            RECT 31.785 9.47 32.015 13.005 ; 
            RECT 31.74 9.31 32.06 9.63 ; 
            RECT 31.11 9.47 31.34 11.87 ; 
            RECT 31.065 9.31 31.385 9.63 ; 
            RECT 32.89 9.47 33.12 11.87 ; 
            RECT 32.845 9.31 33.165 9.63 ; 
            RECT 34.975 9.47 35.205 13.005 ; 
            RECT 34.93 9.31 35.25 9.63 ; 
            RECT 34.3 9.47 34.53 11.87 ; 
            RECT 34.255 9.31 34.575 9.63 ; 
            RECT 36.08 9.47 36.31 11.87 ; 
            RECT 36.035 9.31 36.355 9.63 ; 
            RECT 38.165 9.47 38.395 13.005 ; 
            RECT 38.12 9.31 38.44 9.63 ; 
            RECT 37.49 9.47 37.72 11.87 ; 
            RECT 37.445 9.31 37.765 9.63 ; 
            RECT 39.27 9.47 39.5 11.87 ; 
            RECT 39.225 9.31 39.545 9.63 ; 
            RECT 41.355 9.47 41.585 13.005 ; 
            RECT 41.31 9.31 41.63 9.63 ; 
            RECT 40.68 9.47 40.91 11.87 ; 
            RECT 40.635 9.31 40.955 9.63 ; 
            RECT 42.46 9.47 42.69 11.87 ; 
            RECT 42.415 9.31 42.735 9.63 ; 
            RECT 44.545 9.47 44.775 13.005 ; 
            RECT 44.5 9.31 44.82 9.63 ; 
            RECT 43.87 9.47 44.1 11.87 ; 
            RECT 43.825 9.31 44.145 9.63 ; 
            RECT 45.65 9.47 45.88 11.87 ; 
            RECT 45.605 9.31 45.925 9.63 ; 
            RECT 47.735 9.47 47.965 12.615 ; 
            RECT 47.69 9.31 48.01 9.63 ; 
            RECT 47.06 9.47 47.29 11.87 ; 
            RECT 47.015 9.31 47.335 9.63 ; 
            RECT 54.69 9.47 54.92 11.87 ; 
            RECT 54.645 9.31 54.965 9.63 ; 
            RECT 56.775 9.47 57.005 13.005 ; 
            RECT 56.73 9.31 57.05 9.63 ; 
            RECT 56.1 9.47 56.33 11.87 ; 
            RECT 56.055 9.31 56.375 9.63 ; 
            RECT 57.88 9.47 58.11 11.87 ; 
            RECT 57.835 9.31 58.155 9.63 ; 
            RECT 59.965 9.47 60.195 13.005 ; 
            RECT 59.92 9.31 60.24 9.63 ; 
            RECT 59.29 9.47 59.52 11.87 ; 
            RECT 59.245 9.31 59.565 9.63 ; 
            RECT 61.07 9.47 61.3 11.87 ; 
            RECT 61.025 9.31 61.345 9.63 ; 
            RECT 63.155 9.47 63.385 12.615 ; 
            RECT 63.11 9.31 63.43 9.63 ; 
            RECT 62.48 9.47 62.71 11.87 ; 
            RECT 62.435 9.31 62.755 9.63 ; 
            RECT 70.11 9.47 70.34 11.87 ; 
            RECT 70.065 9.31 70.385 9.63 ; 
            RECT 72.195 9.47 72.425 13.005 ; 
            RECT 72.15 9.31 72.47 9.63 ; 
            RECT 71.52 9.47 71.75 11.87 ; 
            RECT 71.475 9.31 71.795 9.63 ; 
            RECT 73.3 9.47 73.53 11.87 ; 
            RECT 73.255 9.31 73.575 9.63 ; 
            RECT 75.385 9.47 75.615 13.005 ; 
            RECT 75.34 9.31 75.66 9.63 ; 
            RECT 74.71 9.47 74.94 11.87 ; 
            RECT 74.665 9.31 74.985 9.63 ; 
            RECT 76.49 9.47 76.72 11.87 ; 
            RECT 76.445 9.31 76.765 9.63 ; 
            RECT 13.605 10.67 13.835 12.615 ; 
            RECT 13.56 10.51 13.88 10.83 ; 
            RECT 29.025 10.67 29.255 12.615 ; 
            RECT 28.98 10.51 29.3 10.83 ; 
            RECT 16.795 10.67 17.025 13.005 ; 
            RECT 16.75 10.51 17.07 10.83 ; 
            RECT 19.985 8.87 20.215 13.005 ; 
            RECT 19.94 8.71 20.26 9.03 ; 
            RECT 32.215 10.67 32.445 13.005 ; 
            RECT 32.17 10.51 32.49 10.83 ; 
            RECT 35.405 10.67 35.635 13.005 ; 
            RECT 35.36 10.51 35.68 10.83 ; 
            RECT 75.815 10.67 76.045 13.005 ; 
            RECT 75.77 10.51 76.09 10.83 ; 
            RECT 38.595 10.67 38.825 13.005 ; 
            RECT 38.55 10.51 38.87 10.83 ; 
            RECT 41.785 10.67 42.015 13.005 ; 
            RECT 41.74 10.51 42.06 10.83 ; 
            RECT 44.975 10.67 45.205 13.005 ; 
            RECT 44.93 10.51 45.25 10.83 ; 
            RECT 54.015 10.07 54.245 12.615 ; 
            RECT 53.97 9.91 54.29 10.23 ; 
            RECT 57.205 8.87 57.435 13.005 ; 
            RECT 57.16 8.71 57.48 9.03 ; 
            RECT 60.395 10.07 60.625 13.005 ; 
            RECT 60.35 9.91 60.67 10.23 ; 
            RECT 69.435 10.07 69.665 12.615 ; 
            RECT 69.39 9.91 69.71 10.23 ; 
            RECT 72.625 10.07 72.855 13.005 ; 
            RECT 72.58 9.91 72.9 10.23 ; 
            RECT 1.16 13.275 1.39 15.065 ; 
            RECT 1.115 14.905 1.435 15.225 ; 
            RECT 44.76 13.275 44.99 15.065 ; 
            RECT 44.715 14.905 45.035 15.225 ; 
            RECT 4.35 13.275 4.58 15.065 ; 
            RECT 4.305 14.905 4.625 15.225 ; 
            RECT 10.465 12.855 10.695 15.065 ; 
            RECT 10.42 14.905 10.74 15.225 ; 
            RECT 19.77 13.275 20 15.065 ; 
            RECT 19.725 14.905 20.045 15.225 ; 
            RECT 16.58 13.275 16.81 15.665 ; 
            RECT 16.535 15.505 16.855 15.825 ; 
            RECT 25.885 12.855 26.115 15.665 ; 
            RECT 25.84 15.505 26.16 15.825 ; 
            RECT 32 13.275 32.23 15.665 ; 
            RECT 31.955 15.505 32.275 15.825 ; 
            RECT 35.19 13.275 35.42 16.265 ; 
            RECT 35.145 16.105 35.465 16.425 ; 
            RECT 38.38 13.275 38.61 16.265 ; 
            RECT 38.335 16.105 38.655 16.425 ; 
            RECT 41.57 13.275 41.8 16.265 ; 
            RECT 41.525 16.105 41.845 16.425 ; 
            RECT 50.875 12.855 51.105 15.065 ; 
            RECT 50.83 14.905 51.15 15.225 ; 
            RECT 56.99 13.275 57.22 15.065 ; 
            RECT 56.945 14.905 57.265 15.225 ; 
            RECT 66.295 12.855 66.525 15.065 ; 
            RECT 66.25 14.905 66.57 15.225 ; 
            RECT 60.18 13.275 60.41 15.665 ; 
            RECT 60.135 15.505 60.455 15.825 ; 
            RECT 72.41 13.275 72.64 15.065 ; 
            RECT 72.365 14.905 72.685 15.225 ; 
            RECT 75.6 13.275 75.83 15.065 ; 
            RECT 75.555 14.905 75.875 15.225 ; 
        LAYER met3 ;
            RECT 2.67 0 3.07 15.265 ; 
            RECT 7.32 1.8 7.72 15.265 ; 
            RECT 16.495 0 16.895 10.87 ; 
            RECT 18.09 0 18.49 15.865 ; 
            RECT 19.09 1.8 19.49 15.265 ; 
            RECT 22.875 0 23.275 15.265 ; 
            RECT 30.745 1.8 31.145 15.865 ; 
            RECT 36.7 1.8 37.1 16.465 ; 
            RECT 38.295 0 38.695 9.67 ; 
            RECT 40.295 0 40.695 16.465 ; 
            RECT 45.845 1.8 46.245 15.265 ; 
            RECT 53.715 0 54.115 15.865 ; 
            RECT 57.965 1.2 58.365 15.265 ; 
            RECT 58.965 0 59.365 15.865 ; 
            RECT 60.095 0 60.495 10.27 ; 
            RECT 69.265 1.2 69.665 15.265 ; 
            RECT 73.92 0 74.32 15.265 ; 
    END 
END clkgen 
END LIBRARY 

