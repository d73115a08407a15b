VERSION 5.7 ;

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Cont
  TYPE CUT ;
  SPACING 0.18 ;
  WIDTH 0.16 ;
END Cont

LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACING 0.4 ;
END MetalA

LAYER MetalB
  TYPE ROUTING ;
  WIDTH 1.0 ; # both forms: the table is taken
  SPACING 1.0 ;
  SPACING 3.0 RANGE 5 100 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.0 20.0
  WIDTH 0.0   1.0 1.0
  WIDTH 4.0   1.0 2.5 ;
END MetalB

Via ViaAB DEFAULT
  LAYER MetalA ;
    RECT -0.2 -0.2 0.2 0.2 ;
  LAYER MetalB ;
    RECT -0.5 -0.5 0.5 0.5 ;
END ViaAB

END LIBRARY
