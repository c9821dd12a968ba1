# Test fixture, written for the block report tests: five kit cells placed in a DEF, not a routed result
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - u2 sky130_fd_sc_hd__nand2_1 + PLACED ( 1380 0 ) N ;
    - tap sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 2720 ) FS ;
    - fill sky130_fd_sc_hd__fill_2 + PLACED ( 460 2720 ) FS ;
    - decap sky130_fd_sc_hd__decap_3 + PLACED ( 1380 2720 ) FS ;
END COMPONENTS
END DESIGN
