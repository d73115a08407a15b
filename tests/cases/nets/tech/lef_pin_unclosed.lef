MACRO inverter
  PIN A
    PORT
      LAYER Metal1 ;
    END
END inverter
