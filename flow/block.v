// otadia_block: a small 2PASCL block that uses every logic cell of the
// library (TAP and FILL cells are placed by the flow).
//   y_chain = a          (four INV_X1 in a chain)
//   y_nand  = !(a & b)
//   y_and   = a & b       (NAND2 then INV)
//   y_buf   = c           (BUF_X1)
//   y_notc  = !(c & 1)    (NAND2 with one input tied high by TIEHI)
//   y_one   = !(b & 0)    (NAND2 with one input tied low by TIELO)
module otadia_block (a, b, c, y_chain, y_nand, y_and, y_buf, y_notc, y_one);
  input a, b, c;
  output y_chain, y_nand, y_and, y_buf, y_notc, y_one;
  wire n1, n2, n3, hi, lo;
  INV_X1   u_inv1  (.A(a),  .Y(n1));
  INV_X1   u_inv2  (.A(n1), .Y(n2));
  INV_X1   u_inv3  (.A(n2), .Y(n3));
  INV_X1   u_inv4  (.A(n3), .Y(y_chain));
  NAND2_X1 u_nand1 (.A(a),  .B(b),  .Y(y_nand));
  INV_X1   u_inv5  (.A(y_nand), .Y(y_and));
  BUF_X1   u_buf   (.A(c),  .Y(y_buf));
  TIEHI    u_hi    (.HI(hi));
  TIELO    u_lo    (.LO(lo));
  NAND2_X1 u_nand2 (.A(c),  .B(hi), .Y(y_notc));
  NAND2_X1 u_nand3 (.A(b),  .B(lo), .Y(y_one));
endmodule
