/* © written as one latin-1 byte */
library (ufxtalk_latin1) {
  cell (uf_buf) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
