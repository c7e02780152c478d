library (case_energy) {
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (case_inv) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.0015, 0.0019", "0.0017, 0.0018");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.0016, 0.0020", "0.0014, 0.0021");
        }
      }
    }
  }
  cell (case_nand2) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.0016, 0.0020", "0.0014, 0.0021");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("0.0012, 0.0013", "0.0011, 0.0015");
        }
      }
    }
  }
}
