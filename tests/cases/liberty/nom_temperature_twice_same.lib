/* nom_temperature is given twice with the same value, written as 25 and 25.0 */
library (temperature_same) {
  current_unit : "1mA";
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  nom_temperature : 25;
  nom_temperature : 25.0;
}
