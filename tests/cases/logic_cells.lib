library ("small") {
  cell ("nand2") {
    leakage_power () {
      when : "A&B";
      value : 1.0;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
      }
    }
  }
  cell ("inv") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("dff_clear") {
    ff ("IQ","IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("RESET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("dff_preset") {
    ff ("IQ","IQ_N") {
      preset : "!SET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("SET_B") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
}
