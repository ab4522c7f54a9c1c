# tgate: written by kabquadsizer build from src/cells/tgate.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO tgate ; 
    CLASS BLOCK  ;
    FOREIGN tgate 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.64 BY 2.745 ;
    PIN a 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.74 0.995 1.03 1.285 ; 
        END 
    END a 
    PIN b 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.17 0.995 1.46 1.285 ; 
        END 
    END b 
    PIN g 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.955 0.04 1.245 0.33 ; 
        END 
    END g 
    PIN gb 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.955 2.415 1.245 2.705 ; 
        END 
    END gb 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.415 0.47 0.705 ; 
        END 
    END vss 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 1.675 0.47 1.965 ; 
        END 
    END vdd 
    OBS 
        LAYER li1 ;
            RECT 0.8 0.5 0.97 0.84 ; 
            RECT 1.23 0.5 1.4 0.84 ; 
            RECT 0.935 0.085 1.265 0.285 ; 
            RECT 0.8 1.48 0.97 2.16 ; 
            RECT 1.23 1.48 1.4 2.16 ; 
            RECT 0.935 2.46 1.265 2.66 ; 
            RECT 0.24 0.39 0.41 0.73 ; 
            RECT 0.24 1.65 0.41 1.99 ; 
            RECT 0.8 0.84 0.97 1.48 ; 
            RECT 1.23 0.84 1.4 1.48 ; 
    END 
END tgate 
END LIBRARY 

