VERSION 5.8 ;

MACRO inv_ref_x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 11.34 ;
END inv_ref_x2

MACRO inv_ref
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 11.34 ;
END inv_ref

MACRO pad_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
END pad_cell

MACRO spare_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 1.2 BY 3.78 ;
END spare_cell

END LIBRARY
