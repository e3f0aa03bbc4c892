# ---------------------------------------------------------------------------
# parasitics_nomacro.lef      Site only, no MACRO
# ---------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE CMLSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 18.9 ;
END CMLSite

END LIBRARY
