VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN abut ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 7 ;
    - end_0 stub + FIXED ( 0 0 ) N ;
    - end_1 stub + FIXED ( 8740 0 ) N ;
    - bit_0 slice + PLACED ( 920 0 ) N ;
    - bit_1 slice + PLACED ( 2760 0 ) N ;
    - inv_0 gate + PLACED ( 4600 0 ) N ;
    - bit_2 slice + PLACED ( 920 2720 ) FS ;
    - bit_3 slice + PLACED ( 3220 2720 ) FS ;
END COMPONENTS
END DESIGN
