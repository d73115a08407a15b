LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACINGTABLE TWOWIDTHS
  WIDTH 0.0   0.3 0.3
  WIDTH 0.5   0.3 0.4 ;
END MetalA
