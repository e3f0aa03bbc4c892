library (study_liberty_garbled) {
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2V;
}
