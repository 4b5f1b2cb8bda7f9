/* A small Liberty file written for tests/test_views.py: the pins of the two pg cells, no timing. */
library (exs_hd_views_test) {
  delay_model : table_lookup ;
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0.0) ;
  voltage_map (VPB, 1.8) ;
  voltage_map (VNB, 0.0) ;
  cell ("exs_hd__pg_1") {
    area : 17.5168 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.004 ; }
    pin ("B") { direction : "input" ; capacitance : 0.004 ; }
    pin ("G") { direction : "output" ; function : "(A&B)" ; }
    pin ("P") { direction : "output" ; function : "(A^B)" ; }
  }
  cell ("exs_hd__pg_2") {
    area : 21.2704 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.004 ; }
    pin ("B") { direction : "input" ; capacitance : 0.004 ; }
    pin ("G") { direction : "output" ; function : "(A&B)" ; }
    pin ("P") { direction : "output" ; function : "(A^B)" ; }
  }
}
