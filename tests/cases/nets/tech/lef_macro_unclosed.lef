MACRO inverter
  PIN A
  END A
