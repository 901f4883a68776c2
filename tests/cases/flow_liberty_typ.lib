library (sg13g2_stdcell_typ_1p20V_25C) {
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
}
