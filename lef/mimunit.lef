# mimunit: written by kabquadsizer build from src/cells/mimunit.rs, do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO mimunit ; 
    CLASS BLOCK  ;
    FOREIGN mimunit 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 5.28 ;
    PIN top 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0.14 0.14 5.14 5.14 ; 
        END 
    END top 
    PIN bot 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0 0 5.28 0.14 ; 
        END 
    END bot 
    OBS 
        LAYER met3 ;
            RECT 0 0 5.28 5.28 ; 
    END 
END mimunit 
END LIBRARY 

