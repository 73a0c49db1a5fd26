# kit_small.lef: macros for kit::lef_area in tests/unit/kit.test. case_dff_2 comes first so
# that a match on a name's prefix would take its size; case_nosize has no SIZE.
VERSION 5.7 ;
MACRO case_dff_2
  CLASS CORE ;
  SIZE 5.520 BY 2.720 ;
END case_dff_2
MACRO case_dff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SITE unithd ;
END case_dff
MACRO case_latch
  CLASS CORE ;
  SIZE 3.22 BY 2.72 ;
END case_latch
MACRO case_gate
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END case_gate
MACRO case_nosize
  CLASS CORE ;
  SITE unithd ;
END case_nosize
MACRO case_badsize
  CLASS CORE ;
  SIZE 2.760 2.720 ;
END case_badsize
END LIBRARY
