VERSION 5.7 ;

MACRO switch__inv_strong_pulldown
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
END switch__inv_strong_pulldown

MACRO switch__inv_strong_pullup
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
END switch__inv_strong_pullup

MACRO switch__inv_driver
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.76 BY 2.72 ;
END switch__inv_driver

MACRO switch__isolation_switched_load
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 2.72 ;
END switch__isolation_switched_load

END LIBRARY
