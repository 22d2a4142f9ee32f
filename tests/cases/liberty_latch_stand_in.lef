# ----------------------------------------------------------------------------
# tests/cases/liberty_latch_stand_in.lef
# Stand-in hbt_latch outline for the characteriser
# ----------------------------------------------------------------------------
VERSION 5.8 ;
MACRO hbt_latch
  CLASS CORE ;
  SIZE 17.28 BY 30.24 ;
  SITE LaneSite ;
END hbt_latch
END LIBRARY
