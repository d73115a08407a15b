LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.3 ;
END MetalA
