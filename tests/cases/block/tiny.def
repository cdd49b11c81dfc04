VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 10000 3780 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( u1 A ) ( u2 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 ) ( * 4000 )
      NEW Metal2 ( 1000 4000 ) ( 3000 * )
      NEW Metal1 ( 1000 1000 ) Via1_YY
      NEW Metal1 ( 3000 4000 ) RECT ( -100 -100 100 100 ) ;
    - b ( u3 A ) ( u4 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 500 500 0 ) ( 500 2500 0 ) Via2_XX ;
END NETS
END DESIGN
