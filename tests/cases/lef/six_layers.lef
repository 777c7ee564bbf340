# six_layers: a pin on each metal that the bank's LEF uses
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO six_layers
    CLASS BLOCK ;
    FOREIGN six_layers 0 0 ;
    ORIGIN 0 0 ;
    SIZE 20 BY 20 ;
    SYMMETRY X Y ;
    PIN a
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.5 0.5 1.5 1.5 ;
        END
    END a
    PIN b
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.5 0.5 3.5 1.5 ;
        END
    END b
    PIN c
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 4.5 0.5 5.5 1.5 ;
        END
    END c
    PIN d
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 6.5 0.5 7.5 1.5 ;
        END
    END d
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 0 18 20 19 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER TopMetal1 ;
                RECT 0 10 20 16 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0 2 20 9 ;
        LAYER Metal2 ;
            RECT 0 2 20 9 ;
    END
END six_layers
END LIBRARY
