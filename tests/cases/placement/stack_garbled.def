VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stack_garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 0 8160 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - bit_0 stack + PLACED ( 920 0 ) N ;
    - bit_1 stack + PLACED ( 4140
# cut off
END DESIGN
