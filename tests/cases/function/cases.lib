library (ufxtalk_function_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);

  /* COMBINATIONAL PAIR */
  cell (uf_pair) {
    pin (P) {
      direction : input;
    }
    pin (R) {
      direction : input;
    }
    pin (T) {
      direction : input;
    }
    pin (M) {
      direction : output;
      function : "(P*R)+T";
    }
    pin (N) {
      direction : output;
      function : "!(P^R)";
    }
  }

  /* LATCH WITH SET AND CLEAR */
  cell (uf_latch_sr) {
    pin (DI) {
      direction : input;
    }
    pin (EN_N) {
      direction : input;
    }
    pin (ST) {
      direction : input;
    }
    pin (CLR_N) {
      direction : input;
    }
    pin (QO) {
      direction : output;
      function : "IQ";
    }
    pin (QON) {
      direction : output;
      function : "IQN";
    }
    latch (IQ,IQN) {
      clear : "!CLR_N";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
      data_in : "DI";
      enable : "!EN_N";
      preset : "ST";
    }
  }

  /* FALLING-EDGE FLIP-FLOP WITH SET AND CLEAR */
  cell (uf_dff_fall_sr) {
    pin (DI) {
      direction : input;
    }
    pin (CK_N) {
      direction : input;
      clock : true;
    }
    pin (ST_N) {
      direction : input;
    }
    pin (CLR) {
      direction : input;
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
      clear : "CLR";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "!CK_N";
      next_state : "DI";
      preset : "!ST_N";
    }
  }

  /* SCAN FLIP-FLOP */
  cell (uf_sdff) {
    pin (DI) {
      direction : input;
      nextstate_type : data;
    }
    pin (SDI) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SEN) {
      direction : input;
      nextstate_type : scan_enable;
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (QO) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "(SEN*SDI)+(!SEN*DI)";
    }
  }

  /* FLIP-FLOP WITH A POWER-DOWN FUNCTION */
  cell (uf_dff_pdf) {
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pin (DI) {
      direction : input;
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (QO) {
      direction : output;
      function : "IQ";
      power_down_function : "!VPWR+VGND";
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "DI";
      power_down_function : "!VPWR+VGND";
    }
  }

  /* FLIP-FLOP STORING THE INVERTED VALUE, WITH SET AND RESET */
  cell (uf_dffasr_qn) {
    pin (DI) {
      direction : input;
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (ST_N) {
      direction : input;
    }
    pin (RS_N) {
      direction : input;
    }
    pin (QON) {
      direction : output;
      function : "IQN";
    }
    ff (IQN,IQNN) {
      clocked_on : "CK";
      next_state : "!DI";
      clear : "!ST_N";
      preset : "!RS_N";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
  }
}
