# ============================================================================
#  macros.lef  Macros of the LEF area reader tests
# ============================================================================
VERSION 5.7 ;
MACRO nokit__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END nokit__inv_1
MACRO nokit__nand2_1
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END nokit__nand2_1
MACRO nokit__garbled_1
  SIZE 1.840 2.720 ;
END nokit__garbled_1
MACRO nokit__negative_1
  SIZE -1.840 BY 2.720 ;
END nokit__negative_1
MACRO nokit__unsized_1
  CLASS CORE ;
END nokit__unsized_1
MACRO nokit__twice_1
  SIZE 1.840 BY 2.720 ;
END nokit__twice_1
MACRO nokit__twice_1
  SIZE 1.840 BY 2.720 ;
END nokit__twice_1
MACRO nokit__open_1
  SIZE 1.840 BY 2.720 ;
