/* time_unit is given twice, first as 1ps and then as 1ns */
library (time_unit_twice) {
  current_unit : "1mA";
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  nom_temperature : 25;
  time_unit : "1ns";
}
