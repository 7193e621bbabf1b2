VERSION 5.8 ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - bit_0 slice + PLACED ( 920 
# cut off
END DESIGN
