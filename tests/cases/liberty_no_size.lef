VERSION 5.8 ;
MACRO cml_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
END cml_buf_x1
