# Test input of tests/test_datasheet.py
VERSION 5.7 ;

MACRO dsinv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END dsinv

MACRO dsmaj
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END dsmaj

MACRO dsvote
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
  SITE CoreSite ;
END dsvote

MACRO dsodd
  CLASS CORE ;
  SIZE 1.445 BY 3.78 ;
  SITE CoreSite ;
END dsodd

END LIBRARY
