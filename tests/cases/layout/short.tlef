# Layout test input: a tech LEF that rates metal 1 and nothing else
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
END met1
