# Pin access case: one pin whose landing keeps exactly 0.18 um to the
# Metal1 above and below it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pin_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_case 0 0 ;
  PIN A DIRECTION INPUT ; ; ; RECT
