/* voltage_map (VDD, ...) is given twice, first as 0.7 and then as 0.77 */
library (vdd_twice) {
  current_unit : "1mA";
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (VDD, 0.77);
  nom_temperature : 25;
}
