# cmfb: written by kabquadsizer build from src/cells/cmfb.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO cmfb ; 
    CLASS BLOCK  ;
    FOREIGN cmfb 0 0 ;
    ORIGIN 0 0 ;
    SIZE 36.7 BY 20.11 ;
    PIN vbcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.78 0 3.18 1 ; 
        END 
    END vbcm 
    PIN vcm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.78 0 5.18 1 ; 
        END 
    END vcm 
    PIN outp 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 6.78 0 7.18 1 ; 
        END 
    END outp 
    PIN vcmfb 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.78 0 9.18 1 ; 
        END 
    END vcmfb 
    PIN outn 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 29.52 0 29.92 1 ; 
        END 
    END outn 
    PIN vssa 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 17.65 0 18.05 1 ; 
        END 
    END vssa 
    PIN vdda 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 16.65 0 17.05 1 ; 
        END 
    END vdda 
    PIN p1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 15.65 0 16.05 1 ; 
        END 
    END p1 
    PIN p1b 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 14.65 0 15.05 1 ; 
        END 
    END p1b 
    PIN p2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 13.65 0 14.05 1 ; 
        END 
    END p2 
    PIN p2b 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 12.65 0 13.05 1 ; 
        END 
    END p2b 
    OBS 
        LAYER li1 ;
            RECT 2.18 3.55 2.35 3.89 ; 
            RECT 2.61 3.55 2.78 3.89 ; 
            RECT 2.315 3.135 2.645 3.335 ; 
            RECT 2.18 4.53 2.35 5.21 ; 
            RECT 2.61 4.53 2.78 5.21 ; 
            RECT 2.315 5.51 2.645 5.71 ; 
            RECT 1.62 3.44 1.79 3.78 ; 
            RECT 1.62 4.7 1.79 5.04 ; 
            RECT 2.18 3.89 2.35 4.53 ; 
            RECT 2.61 3.89 2.78 4.53 ; 
            RECT 4.18 3.55 4.35 3.89 ; 
            RECT 4.61 3.55 4.78 3.89 ; 
            RECT 4.315 3.135 4.645 3.335 ; 
            RECT 4.18 4.53 4.35 5.21 ; 
            RECT 4.61 4.53 4.78 5.21 ; 
            RECT 4.315 5.51 4.645 5.71 ; 
            RECT 3.62 3.44 3.79 3.78 ; 
            RECT 3.62 4.7 3.79 5.04 ; 
            RECT 4.18 3.89 4.35 4.53 ; 
            RECT 4.61 3.89 4.78 4.53 ; 
            RECT 6.18 3.55 6.35 3.89 ; 
            RECT 6.61 3.55 6.78 3.89 ; 
            RECT 6.315 3.135 6.645 3.335 ; 
            RECT 6.18 4.53 6.35 5.21 ; 
            RECT 6.61 4.53 6.78 5.21 ; 
            RECT 6.315 5.51 6.645 5.71 ; 
            RECT 5.62 3.44 5.79 3.78 ; 
            RECT 5.62 4.7 5.79 5.04 ; 
            RECT 6.18 3.89 6.35 4.53 ; 
            RECT 6.61 3.89 6.78 4.53 ; 
            RECT 8.18 3.55 8.35 3.89 ; 
            RECT 8.61 3.55 8.78 3.89 ; 
            RECT 8.315 3.135 8.645 3.335 ; 
            RECT 8.18 4.53 8.35 5.21 ; 
            RECT 8.61 4.53 8.78 5.21 ; 
            RECT 8.315 5.51 8.645 5.71 ; 
            RECT 7.62 3.44 7.79 3.78 ; 
            RECT 7.62 4.7 7.79 5.04 ; 
            RECT 8.18 3.89 8.35 4.53 ; 
            RECT 8.61 3.89 8.78 4.53 ; 
            RECT 34.35 3.55 34.52 3.89 ; 
            RECT 33.92 3.55 34.09 3.89 ; 
            RECT 34.055 3.135 34.385 3.335 ; 
            RECT 34.35 4.53 34.52 5.21 ; 
            RECT 33.92 4.53 34.09 5.21 ; 
            RECT 34.055 5.51 34.385 5.71 ; 
            RECT 34.91 3.44 35.08 3.78 ; 
            RECT 34.91 4.7 35.08 5.04 ; 
            RECT 34.35 3.89 34.52 4.53 ; 
            RECT 33.92 3.89 34.09 4.53 ; 
            RECT 32.35 3.55 32.52 3.89 ; 
            RECT 31.92 3.55 32.09 3.89 ; 
            RECT 32.055 3.135 32.385 3.335 ; 
            RECT 32.35 4.53 32.52 5.21 ; 
            RECT 31.92 4.53 32.09 5.21 ; 
            RECT 32.055 5.51 32.385 5.71 ; 
            RECT 32.91 3.44 33.08 3.78 ; 
            RECT 32.91 4.7 33.08 5.04 ; 
            RECT 32.35 3.89 32.52 4.53 ; 
            RECT 31.92 3.89 32.09 4.53 ; 
            RECT 30.35 3.55 30.52 3.89 ; 
            RECT 29.92 3.55 30.09 3.89 ; 
            RECT 30.055 3.135 30.385 3.335 ; 
            RECT 30.35 4.53 30.52 5.21 ; 
            RECT 29.92 4.53 30.09 5.21 ; 
            RECT 30.055 5.51 30.385 5.71 ; 
            RECT 30.91 3.44 31.08 3.78 ; 
            RECT 30.91 4.7 31.08 5.04 ; 
            RECT 30.35 3.89 30.52 4.53 ; 
            RECT 29.92 3.89 30.09 4.53 ; 
            RECT 28.35 3.55 28.52 3.89 ; 
            RECT 27.92 3.55 28.09 3.89 ; 
            RECT 28.055 3.135 28.385 3.335 ; 
            RECT 28.35 4.53 28.52 5.21 ; 
            RECT 27.92 4.53 28.09 5.21 ; 
            RECT 28.055 5.51 28.385 5.71 ; 
            RECT 28.91 3.44 29.08 3.78 ; 
            RECT 28.91 4.7 29.08 5.04 ; 
            RECT 28.35 3.89 28.52 4.53 ; 
            RECT 27.92 3.89 28.09 4.53 ; 
        LAYER met1 ;
            RECT 2.12 4.045 2.41 4.335 ; 
            RECT 2.55 4.045 2.84 4.335 ; 
            RECT 2.335 3.09 2.625 3.38 ; 
            RECT 2.335 5.465 2.625 5.755 ; 
            RECT 1.56 3.465 1.85 3.755 ; 
            RECT 1.56 4.725 1.85 5.015 ; 
            RECT 2.12 4.03 2.41 4.35 ; 
            RECT 2.55 4.03 2.84 4.35 ; 
            RECT 2.335 2 2.625 3.235 ; 
            RECT 2.32 1.84 2.64 2.16 ; 
            RECT 1.56 2.6 1.85 3.61 ; 
            RECT 1.545 2.44 1.865 2.76 ; 
            RECT 2.335 5.61 2.625 6.845 ; 
            RECT 2.32 6.685 2.64 7.005 ; 
            RECT 1.56 4.87 1.85 6.245 ; 
            RECT 1.545 6.085 1.865 6.405 ; 
            RECT 4.12 4.045 4.41 4.335 ; 
            RECT 4.55 4.045 4.84 4.335 ; 
            RECT 4.335 3.09 4.625 3.38 ; 
            RECT 4.335 5.465 4.625 5.755 ; 
            RECT 3.56 3.465 3.85 3.755 ; 
            RECT 3.56 4.725 3.85 5.015 ; 
            RECT 4.12 4.03 4.41 4.35 ; 
            RECT 4.55 4.03 4.84 4.35 ; 
            RECT 4.335 2 4.625 3.235 ; 
            RECT 4.32 1.84 4.64 2.16 ; 
            RECT 3.56 2.6 3.85 3.61 ; 
            RECT 3.545 2.44 3.865 2.76 ; 
            RECT 4.335 5.61 4.625 6.845 ; 
            RECT 4.32 6.685 4.64 7.005 ; 
            RECT 3.56 4.87 3.85 6.245 ; 
            RECT 3.545 6.085 3.865 6.405 ; 
            RECT 6.12 4.045 6.41 4.335 ; 
            RECT 6.55 4.045 6.84 4.335 ; 
            RECT 6.335 3.09 6.625 3.38 ; 
            RECT 6.335 5.465 6.625 5.755 ; 
            RECT 5.56 3.465 5.85 3.755 ; 
            RECT 5.56 4.725 5.85 5.015 ; 
            RECT 6.12 4.03 6.41 4.35 ; 
            RECT 6.55 4.03 6.84 4.35 ; 
            RECT 6.335 1.4 6.625 3.235 ; 
            RECT 6.32 1.24 6.64 1.56 ; 
            RECT 5.56 2.6 5.85 3.61 ; 
            RECT 5.545 2.44 5.865 2.76 ; 
            RECT 6.335 5.61 6.625 7.445 ; 
            RECT 6.32 7.285 6.64 7.605 ; 
            RECT 5.56 4.87 5.85 6.245 ; 
            RECT 5.545 6.085 5.865 6.405 ; 
            RECT 8.12 4.045 8.41 4.335 ; 
            RECT 8.55 4.045 8.84 4.335 ; 
            RECT 8.335 3.09 8.625 3.38 ; 
            RECT 8.335 5.465 8.625 5.755 ; 
            RECT 7.56 3.465 7.85 3.755 ; 
            RECT 7.56 4.725 7.85 5.015 ; 
            RECT 8.12 4.03 8.41 4.35 ; 
            RECT 8.55 4.03 8.84 4.35 ; 
            RECT 8.335 1.4 8.625 3.235 ; 
            RECT 8.32 1.24 8.64 1.56 ; 
            RECT 7.56 2.6 7.85 3.61 ; 
            RECT 7.545 2.44 7.865 2.76 ; 
            RECT 8.335 5.61 8.625 7.445 ; 
            RECT 8.32 7.285 8.64 7.605 ; 
            RECT 7.56 4.87 7.85 6.245 ; 
            RECT 7.545 6.085 7.865 6.405 ; 
            RECT 34.29 4.045 34.58 4.335 ; 
            RECT 33.86 4.045 34.15 4.335 ; 
            RECT 34.075 3.09 34.365 3.38 ; 
            RECT 34.075 5.465 34.365 5.755 ; 
            RECT 34.85 3.465 35.14 3.755 ; 
            RECT 34.85 4.725 35.14 5.015 ; 
            RECT 34.29 4.03 34.58 4.35 ; 
            RECT 33.86 4.03 34.15 4.35 ; 
            RECT 34.075 2 34.365 3.235 ; 
            RECT 34.06 1.84 34.38 2.16 ; 
            RECT 34.85 2.6 35.14 3.61 ; 
            RECT 34.835 2.44 35.155 2.76 ; 
            RECT 34.075 5.61 34.365 6.845 ; 
            RECT 34.06 6.685 34.38 7.005 ; 
            RECT 34.85 4.87 35.14 6.245 ; 
            RECT 34.835 6.085 35.155 6.405 ; 
            RECT 32.29 4.045 32.58 4.335 ; 
            RECT 31.86 4.045 32.15 4.335 ; 
            RECT 32.075 3.09 32.365 3.38 ; 
            RECT 32.075 5.465 32.365 5.755 ; 
            RECT 32.85 3.465 33.14 3.755 ; 
            RECT 32.85 4.725 33.14 5.015 ; 
            RECT 32.29 4.03 32.58 4.35 ; 
            RECT 31.86 4.03 32.15 4.35 ; 
            RECT 32.075 2 32.365 3.235 ; 
            RECT 32.06 1.84 32.38 2.16 ; 
            RECT 32.85 2.6 33.14 3.61 ; 
            RECT 32.835 2.44 33.155 2.76 ; 
            RECT 32.075 5.61 32.365 6.845 ; 
            RECT 32.06 6.685 32.38 7.005 ; 
            RECT 32.85 4.87 33.14 6.245 ; 
            RECT 32.835 6.085 33.155 6.405 ; 
            RECT 30.29 4.045 30.58 4.335 ; 
            RECT 29.86 4.045 30.15 4.335 ; 
            RECT 30.075 3.09 30.365 3.38 ; 
            RECT 30.075 5.465 30.365 5.755 ; 
            RECT 30.85 3.465 31.14 3.755 ; 
            RECT 30.85 4.725 31.14 5.015 ; 
            RECT 30.29 4.03 30.58 4.35 ; 
            RECT 29.86 4.03 30.15 4.35 ; 
            RECT 30.075 1.4 30.365 3.235 ; 
            RECT 30.06 1.24 30.38 1.56 ; 
            RECT 30.85 2.6 31.14 3.61 ; 
            RECT 30.835 2.44 31.155 2.76 ; 
            RECT 30.075 5.61 30.365 7.445 ; 
            RECT 30.06 7.285 30.38 7.605 ; 
            RECT 30.85 4.87 31.14 6.245 ; 
            RECT 30.835 6.085 31.155 6.405 ; 
            RECT 28.29 4.045 28.58 4.335 ; 
            RECT 27.86 4.045 28.15 4.335 ; 
            RECT 28.075 3.09 28.365 3.38 ; 
            RECT 28.075 5.465 28.365 5.755 ; 
            RECT 28.85 3.465 29.14 3.755 ; 
            RECT 28.85 4.725 29.14 5.015 ; 
            RECT 28.29 4.03 28.58 4.35 ; 
            RECT 27.86 4.03 28.15 4.35 ; 
            RECT 28.075 1.4 28.365 3.235 ; 
            RECT 28.06 1.24 28.38 1.56 ; 
            RECT 28.85 2.6 29.14 3.61 ; 
            RECT 28.835 2.44 29.155 2.76 ; 
            RECT 28.075 5.61 28.365 7.445 ; 
            RECT 28.06 7.285 28.38 7.605 ; 
            RECT 28.85 4.87 29.14 6.245 ; 
            RECT 28.835 6.085 29.155 6.405 ; 
        LAYER met2 ;
            RECT 1.78 4.03 2.395 4.35 ; 
            RECT 2.565 4.03 3.18 4.35 ; 
            RECT 3.78 4.03 4.395 4.35 ; 
            RECT 4.565 4.03 5.18 4.35 ; 
            RECT 5.78 4.03 6.395 4.35 ; 
            RECT 6.565 4.03 7.18 4.35 ; 
            RECT 7.78 4.03 8.395 4.35 ; 
            RECT 8.565 4.03 9.18 4.35 ; 
            RECT 34.305 4.03 34.92 4.35 ; 
            RECT 33.52 4.03 34.135 4.35 ; 
            RECT 32.305 4.03 32.92 4.35 ; 
            RECT 31.52 4.03 32.135 4.35 ; 
            RECT 30.305 4.03 30.92 4.35 ; 
            RECT 29.52 4.03 30.135 4.35 ; 
            RECT 28.305 4.03 28.92 4.35 ; 
            RECT 27.52 4.03 28.135 4.35 ; 
            RECT 1.505 2.45 35.195 2.75 ; 
            RECT 2.28 1.85 34.42 2.15 ; 
            RECT 6.28 1.25 30.42 1.55 ; 
            RECT 4.78 0.65 31.92 0.95 ; 
            RECT 2.78 0.05 33.92 0.35 ; 
            RECT 1.505 6.095 35.195 6.395 ; 
            RECT 2.28 6.695 34.42 6.995 ; 
            RECT 6.28 7.295 30.42 7.595 ; 
        LAYER met3 ;
            RECT 2.78 0 3.18 4.39 ; 
            RECT 4.78 0 5.18 4.39 ; 
            RECT 1.78 3.99 2.18 7.445 ; 
            RECT 1.735 7.2 2.225 7.69 ; 
            RECT 7.78 3.99 8.18 7.445 ; 
            RECT 7.735 7.2 8.225 7.69 ; 
            RECT 5.78 3.99 6.18 7.645 ; 
            RECT 3.78 7.245 6.18 7.645 ; 
            RECT 8.78 0 9.18 7.445 ; 
            RECT 8.735 7.2 9.225 7.69 ; 
            RECT 6.58 8.99 17.7 20.11 ; 
            RECT 0 8.99 5.28 14.27 ; 
            RECT 3.78 3.99 4.18 9.39 ; 
            RECT 6.78 0 7.18 9.39 ; 
            RECT 33.52 0 33.92 4.39 ; 
            RECT 31.52 0 31.92 4.39 ; 
            RECT 34.52 3.99 34.92 7.445 ; 
            RECT 34.475 7.2 34.965 7.69 ; 
            RECT 28.52 3.99 28.92 7.445 ; 
            RECT 28.475 7.2 28.965 7.69 ; 
            RECT 30.52 3.99 30.92 7.645 ; 
            RECT 30.52 7.245 32.92 7.645 ; 
            RECT 27.52 0 27.92 7.445 ; 
            RECT 27.475 7.2 27.965 7.69 ; 
            RECT 19 8.99 30.12 20.11 ; 
            RECT 31.42 8.99 36.7 14.27 ; 
            RECT 32.52 3.99 32.92 9.39 ; 
            RECT 29.52 0 29.92 9.39 ; 
            RECT 17.65 0 18.05 2.8 ; 
            RECT 18.65 0 19.05 2.8 ; 
            RECT 16.65 0 17.05 6.445 ; 
            RECT 19.65 0 20.05 6.445 ; 
            RECT 15.65 0 16.05 2.2 ; 
            RECT 20.65 0 21.05 2.2 ; 
            RECT 14.65 0 15.05 7.045 ; 
            RECT 21.65 0 22.05 7.045 ; 
            RECT 13.65 0 14.05 1.6 ; 
            RECT 22.65 0 23.05 1.6 ; 
            RECT 12.65 0 13.05 7.645 ; 
            RECT 23.65 0 24.05 7.645 ; 
        LAYER met4 ;
            RECT 1.735 7.2 2.225 7.69 ; 
            RECT 7.735 7.2 8.225 7.69 ; 
            RECT 8.735 7.2 9.225 7.69 ; 
            RECT 6.72 9.13 11.72 14.13 ; 
            RECT 12.56 9.13 17.56 14.13 ; 
            RECT 6.72 14.97 11.72 19.97 ; 
            RECT 12.56 14.97 17.56 19.97 ; 
            RECT 0.14 9.13 5.14 14.13 ; 
            RECT 6.72 9.13 18.35 19.97 ; 
            RECT 1.68 7.145 8.28 7.745 ; 
            RECT 1.68 7.145 2.28 9.73 ; 
            RECT 8.68 7.145 9.28 9.73 ; 
            RECT 34.475 7.2 34.965 7.69 ; 
            RECT 28.475 7.2 28.965 7.69 ; 
            RECT 27.475 7.2 27.965 7.69 ; 
            RECT 24.98 9.13 29.98 14.13 ; 
            RECT 19.14 9.13 24.14 14.13 ; 
            RECT 24.98 14.97 29.98 19.97 ; 
            RECT 19.14 14.97 24.14 19.97 ; 
            RECT 31.56 9.13 36.56 14.13 ; 
            RECT 18.35 9.13 29.98 19.97 ; 
            RECT 28.42 7.145 35.02 7.745 ; 
            RECT 34.42 7.145 35.02 9.73 ; 
            RECT 27.42 7.145 28.02 9.73 ; 
    END 
END cmfb 
END LIBRARY 

