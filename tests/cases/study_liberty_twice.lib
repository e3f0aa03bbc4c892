library (study_liberty_twice) {
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  nom_voltage : 1.5;
}
