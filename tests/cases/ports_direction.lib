/* Liberty stub of a three-port front end. */
library (tsense) {
  capacitive_load_unit (1, pf) ;
  cell (tsense) {
    area : 100.000 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
      direction : inout ;
    }
    pin (EN) {
      direction : output ;
      capacitance : 0.04 ;
    }
    pin (VBE) {
      direction : output ;
      capacitance : 6.5 ;
    }
  }
}
