VERSION 5.7 ;

MACRO clean_cell
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END clean_cell

MACRO garbled_cell
  CLASS CORE ;
  SIZE 1.92 3.78 ;
END garbled_cell

END LIBRARY
