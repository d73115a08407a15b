LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACING 0.4 ;
