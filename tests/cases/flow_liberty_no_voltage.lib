library (nokit_typ) {
  nom_temperature : 25.0;
}
