# Test fixture, written for the GDS merge tests: one cell placed in a DEF, not a routed result
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dovik_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 4080 ) ;
COMPONENTS 2 ;
    - tap dovik__tap_1 + PLACED ( 0 0 ) N ;
    - inverter dovik__inv_1 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
