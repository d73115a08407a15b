library (ufxtalk_function_refused) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);

  /* CLOCK GATE */
  cell (uf_clkgate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (ENL) {
      direction : internal;
      internal_node : "ENL";
    }
    pin (GCK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "ENL*CK";
    }
    statetable ("CK EN", "ENL") {
      table : "L L : - : L, \
               L H : - : H, \
               H - : - : N";
    }
  }

  /* CLOCK GATE WITH TEST ENABLE */
  cell (uf_sclkgate) {
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pin (CK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (TE) {
      direction : input;
      clock_gate_test_pin : true;
    }
    pin (ENL) {
      direction : internal;
      internal_node : "ENL";
    }
    pin (GCK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "ENL*CK";
    }
    statetable ("CK EN TE", "ENL") {
      table : "L L L : - : L, \
               L H - : - : H, \
               L - H : - : H, \
               H - - : - : N";
    }
  }

  /* SCAN FLIP-FLOP WITH DATA ENABLE, MARKED IN TEST_CELL */
  cell (uf_sedff) {
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (DI) {
      direction : input;
    }
    pin (DEN) {
      direction : input;
    }
    pin (SDI) {
      direction : input;
    }
    pin (SEN) {
      direction : input;
    }
    pin (QO) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "(SDI&SEN) | (DI&DEN&!SEN) | (IQ&!DEN&!SEN)";
    }
    test_cell () {
      pin (CK) {
        direction : input;
      }
      pin (DI) {
        direction : input;
      }
      pin (DEN) {
        direction : input;
      }
      pin (SDI) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SEN) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (QO) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      ff (IQ,IQN) {
        clocked_on : "CK";
        next_state : "(DI&DEN) | (IQ&!DEN)";
      }
    }
  }

  /* SCAN FLIP-FLOP WITH DATA ENABLE AND BOTH OUTPUTS, MARKED WITH NEXTSTATE_TYPE */
  cell (uf_sedffb) {
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (DI) {
      direction : input;
      nextstate_type : data;
    }
    pin (DEN) {
      direction : input;
    }
    pin (SDI) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SEN) {
      direction : input;
      nextstate_type : scan_enable;
    }
    pin (QO) {
      direction : output;
      function : "IQ";
    }
    pin (QON) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "(SEN*SDI) + (!SEN*((DEN*DI) + (!DEN*IQ)))";
    }
  }
}
