LAYER MetalA
  TYPE ROUTING ;
  SPACING 0.4 ;
END MetalA
