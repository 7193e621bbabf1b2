VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stack_r0 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 0 8160 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - bit_0 stack + PLACED ( 920 0 ) N ;
    - bit_1 stack + PLACED ( 3220 0 ) N ;
    - bit_2 stack + PLACED ( 920 5440 ) N ;
    - bit_3 stack + PLACED ( 6900 5440 ) N ;
    - inv_0 gate + PLACED ( 5520 2720 ) FS ;
    - inv_1 gate + PLACED ( 3220 5440 ) N ;
END COMPONENTS
END DESIGN
