/* nom_temperature is given twice, first as 25 and then as 30 */
library (temperature_twice) {
  current_unit : "1mA";
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  nom_temperature : 25;
  nom_temperature : 30;
}
