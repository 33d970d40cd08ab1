VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 72000 14280 ) ;
COMPONENTS 2 ;
    - u_d cbspal_bufd + PLACED ( 61440 0 ) FS ;
    - u_x cbspal_xor2d + PLACED ( 0 7140 ) N ;
END COMPONENTS
PINS 1 ;
    - s + NET s + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -500 -310 ) ( 500 310 )
        + PLACED ( 71500 11550 ) N ;
END PINS
NETS 2 ;
    - q ( u_x A ) ( u_d Y ) + USE SIGNAL + NONDEFAULTRULE rail_pair
      + ROUTED Metal4 ( 13680 9240 310 ) ( * 12390 310 )
      NEW Metal5 ( 13680 9240 310 ) ( 61200 * 310 )
      NEW Metal4 ( 61200 3150 310 ) ( * 9240 310 )
      NEW Metal3 ( 61200 2730 310 ) ( * 3150 310 )
      NEW Metal3 ( 61200 2730 310 ) ( 65520 * 310 )
      NEW Metal2 TAPER ( 13680 12390 ) Via2_fat
      NEW Metal3 TAPER ( 13680 12390 ) Via3_fat
      NEW Metal4 ( 13680 9240 ) Via4_fat
      NEW Metal4 ( 61200 9240 ) Via4_fat
      NEW Metal3 ( 61200 3150 ) Via3_fat
      NEW Metal2 TAPER ( 65520 2730 ) Via2_fat ;
    - s ( PIN s ) ( u_x Y ) + USE SIGNAL + NONDEFAULTRULE rail_pair
      + ROUTED Metal3 ( 7760 11550 310 ) ( 71000 * 0 )
      NEW Metal2 TAPER ( 7760 11550 ) Via2_fat ;
END NETS
END DESIGN
