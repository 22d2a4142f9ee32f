/* Liberty group left open */
library (felane_nokit) {
  time_unit : "1ps" ;
  cell (cml_buf_x1) {
    area : 435.456 ;
