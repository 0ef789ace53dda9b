VERSION 5.7 ;
MACRO tavel_test_wide
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END tavel_test_wide
MACRO tavel_test_narrow
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END tavel_test_narrow
MACRO tavel_test_garbled
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END tavel_test_garbled
MACRO tavel_test_negative
  SIZE -0.460 BY 2.720 ;
END tavel_test_negative
MACRO tavel_test_sizeless
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  SIZE 1.380 BY 2.720 ;
END tavel_test_sizeless
END LIBRARY
