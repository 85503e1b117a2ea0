/* Test input: pins and functions of the eleven cells, made-up round areas, no measured figures. */
library (case_mapping) {
  cell (sg13g2_mux2_1) {
    area : 10;
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 10;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_buf_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 20;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_ebufn_4) {
    area : 40;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_ebufn_8) {
    area : 80;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_einvn_2) {
    area : 20;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_einvn_4) {
    area : 40;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
  cell (sg13g2_einvn_8) {
    area : 80;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
}
