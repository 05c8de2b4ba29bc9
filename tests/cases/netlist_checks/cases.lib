/* cases.lib : Liberty of the netlist-check cases, written by netlist_checks.py */

library (cases) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (lat_fb) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (lat_nofb) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (glat_ok) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (E) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (glat_raw) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (E) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (two_clocks_ab) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (two_clocks_ba) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (garbled_1) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (empty_1) {
    area : 10;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (band_low_in) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.001647;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (band_low_out) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.001646;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (band_high_in) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.006587;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (band_high_out) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.006588;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
