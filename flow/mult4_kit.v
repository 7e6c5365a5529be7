// otadia_mult4_kit: the 4 x 4 array multiplier of flow/mult4.v built from the
// kit's CMOS cells (sg13g2_stdcell) for the comparison of issue 13 (sim/block_tran.py):
// the same array, instance for instance, the same ports but the switch controls
// (CMOS needs no power clocks; the kit has no power switches).
//   AND2_X1 -> sg13g2_and2_1
//   HA_X1   -> sg13g2_xor2_1 (S) + sg13g2_and2_1 (CO)          (the kit has no half adder)
//   FA_X1   -> S = sg13g2_xor2_1(sg13g2_xor2_1(A, B), CI),      (the kit has no full adder:
//              CO = sg13g2_a21o_1(A1 = A^B, A2 = CI, B1 = A&B)   its synthesis from kit gates,
//              = (A&B) | (CI&(A^B)), the and from sg13g2_and2_1  written by hand)
//   DFF_X1  -> sg13g2_dfrbp_1 (rising edge; RESET_B on a sg13g2_tiehi, Q_N left open)
// Instance names: the 2PASCL instance's name, with _s/_c (HA) or _x/_s/_g/_c (FA).
module otadia_mult4_kit (a, b, clk, q);
  input  [3:0] a, b;
  input  clk;
  output [7:0] q;
  wire [7:0] p;
  wire hi;
  wire pp_0_1, pp_0_2, pp_0_3, pp_1_0, pp_1_1, pp_1_2, pp_1_3;
  wire pp_2_0, pp_2_1, pp_2_2, pp_2_3, pp_3_0, pp_3_1, pp_3_2, pp_3_3;
  wire s1_1, s1_2, c1_0, c1_1, c1_2;
  wire s2_1, s2_2, c2_0, c2_1, c2_2;
  wire s3_1, s3_2, c3_0, c3_1, c3_2;
  wire k4, k5;
  wire x_f2_0, g_f2_0, x_f2_1, g_f2_1, x_f2_2, g_f2_2, x_f3_0, g_f3_0, x_f3_1, g_f3_1, x_f3_2, g_f3_2, x_r5, g_r5, x_r6, g_r6;

  sg13g2_tiehi   u_hi (.L_HI(hi));
  sg13g2_and2_1  u_and_0_0 (.A(a[0]), .B(b[0]), .X(p[0]));
  sg13g2_and2_1  u_and_0_1 (.A(a[1]), .B(b[0]), .X(pp_0_1));
  sg13g2_and2_1  u_and_0_2 (.A(a[2]), .B(b[0]), .X(pp_0_2));
  sg13g2_and2_1  u_and_0_3 (.A(a[3]), .B(b[0]), .X(pp_0_3));
  sg13g2_and2_1  u_and_1_0 (.A(a[0]), .B(b[1]), .X(pp_1_0));
  sg13g2_and2_1  u_and_1_1 (.A(a[1]), .B(b[1]), .X(pp_1_1));
  sg13g2_and2_1  u_and_1_2 (.A(a[2]), .B(b[1]), .X(pp_1_2));
  sg13g2_and2_1  u_and_1_3 (.A(a[3]), .B(b[1]), .X(pp_1_3));
  sg13g2_and2_1  u_and_2_0 (.A(a[0]), .B(b[2]), .X(pp_2_0));
  sg13g2_and2_1  u_and_2_1 (.A(a[1]), .B(b[2]), .X(pp_2_1));
  sg13g2_and2_1  u_and_2_2 (.A(a[2]), .B(b[2]), .X(pp_2_2));
  sg13g2_and2_1  u_and_2_3 (.A(a[3]), .B(b[2]), .X(pp_2_3));
  sg13g2_and2_1  u_and_3_0 (.A(a[0]), .B(b[3]), .X(pp_3_0));
  sg13g2_and2_1  u_and_3_1 (.A(a[1]), .B(b[3]), .X(pp_3_1));
  sg13g2_and2_1  u_and_3_2 (.A(a[2]), .B(b[3]), .X(pp_3_2));
  sg13g2_and2_1  u_and_3_3 (.A(a[3]), .B(b[3]), .X(pp_3_3));
  sg13g2_xor2_1  u_h1_0_s (.A(pp_0_1), .B(pp_1_0), .X(p[1]));
  sg13g2_and2_1  u_h1_0_c (.A(pp_0_1), .B(pp_1_0), .X(c1_0));
  sg13g2_xor2_1  u_h1_1_s (.A(pp_0_2), .B(pp_1_1), .X(s1_1));
  sg13g2_and2_1  u_h1_1_c (.A(pp_0_2), .B(pp_1_1), .X(c1_1));
  sg13g2_xor2_1  u_h1_2_s (.A(pp_0_3), .B(pp_1_2), .X(s1_2));
  sg13g2_and2_1  u_h1_2_c (.A(pp_0_3), .B(pp_1_2), .X(c1_2));
  sg13g2_xor2_1  u_f2_0_x (.A(pp_2_0), .B(s1_1), .X(x_f2_0));
  sg13g2_xor2_1  u_f2_0_s (.A(x_f2_0), .B(c1_0), .X(p[2]));
  sg13g2_and2_1  u_f2_0_g (.A(pp_2_0), .B(s1_1), .X(g_f2_0));
  sg13g2_a21o_1  u_f2_0_c (.A1(x_f2_0), .A2(c1_0), .B1(g_f2_0), .X(c2_0));
  sg13g2_xor2_1  u_f2_1_x (.A(pp_2_1), .B(s1_2), .X(x_f2_1));
  sg13g2_xor2_1  u_f2_1_s (.A(x_f2_1), .B(c1_1), .X(s2_1));
  sg13g2_and2_1  u_f2_1_g (.A(pp_2_1), .B(s1_2), .X(g_f2_1));
  sg13g2_a21o_1  u_f2_1_c (.A1(x_f2_1), .A2(c1_1), .B1(g_f2_1), .X(c2_1));
  sg13g2_xor2_1  u_f2_2_x (.A(pp_2_2), .B(pp_1_3), .X(x_f2_2));
  sg13g2_xor2_1  u_f2_2_s (.A(x_f2_2), .B(c1_2), .X(s2_2));
  sg13g2_and2_1  u_f2_2_g (.A(pp_2_2), .B(pp_1_3), .X(g_f2_2));
  sg13g2_a21o_1  u_f2_2_c (.A1(x_f2_2), .A2(c1_2), .B1(g_f2_2), .X(c2_2));
  sg13g2_xor2_1  u_f3_0_x (.A(pp_3_0), .B(s2_1), .X(x_f3_0));
  sg13g2_xor2_1  u_f3_0_s (.A(x_f3_0), .B(c2_0), .X(p[3]));
  sg13g2_and2_1  u_f3_0_g (.A(pp_3_0), .B(s2_1), .X(g_f3_0));
  sg13g2_a21o_1  u_f3_0_c (.A1(x_f3_0), .A2(c2_0), .B1(g_f3_0), .X(c3_0));
  sg13g2_xor2_1  u_f3_1_x (.A(pp_3_1), .B(s2_2), .X(x_f3_1));
  sg13g2_xor2_1  u_f3_1_s (.A(x_f3_1), .B(c2_1), .X(s3_1));
  sg13g2_and2_1  u_f3_1_g (.A(pp_3_1), .B(s2_2), .X(g_f3_1));
  sg13g2_a21o_1  u_f3_1_c (.A1(x_f3_1), .A2(c2_1), .B1(g_f3_1), .X(c3_1));
  sg13g2_xor2_1  u_f3_2_x (.A(pp_3_2), .B(pp_2_3), .X(x_f3_2));
  sg13g2_xor2_1  u_f3_2_s (.A(x_f3_2), .B(c2_2), .X(s3_2));
  sg13g2_and2_1  u_f3_2_g (.A(pp_3_2), .B(pp_2_3), .X(g_f3_2));
  sg13g2_a21o_1  u_f3_2_c (.A1(x_f3_2), .A2(c2_2), .B1(g_f3_2), .X(c3_2));
  sg13g2_xor2_1  u_r4_s (.A(s3_1), .B(c3_0), .X(p[4]));
  sg13g2_and2_1  u_r4_c (.A(s3_1), .B(c3_0), .X(k4));
  sg13g2_xor2_1  u_r5_x (.A(s3_2), .B(c3_1), .X(x_r5));
  sg13g2_xor2_1  u_r5_s (.A(x_r5), .B(k4), .X(p[5]));
  sg13g2_and2_1  u_r5_g (.A(s3_2), .B(c3_1), .X(g_r5));
  sg13g2_a21o_1  u_r5_c (.A1(x_r5), .A2(k4), .B1(g_r5), .X(k5));
  sg13g2_xor2_1  u_r6_x (.A(pp_3_3), .B(c3_2), .X(x_r6));
  sg13g2_xor2_1  u_r6_s (.A(x_r6), .B(k5), .X(p[6]));
  sg13g2_and2_1  u_r6_g (.A(pp_3_3), .B(c3_2), .X(g_r6));
  sg13g2_a21o_1  u_r6_c (.A1(x_r6), .A2(k5), .B1(g_r6), .X(p[7]));
  sg13g2_dfrbp_1 u_q0 (.CLK(clk), .D(p[0]), .RESET_B(hi), .Q(q[0]));
  sg13g2_dfrbp_1 u_q1 (.CLK(clk), .D(p[1]), .RESET_B(hi), .Q(q[1]));
  sg13g2_dfrbp_1 u_q2 (.CLK(clk), .D(p[2]), .RESET_B(hi), .Q(q[2]));
  sg13g2_dfrbp_1 u_q3 (.CLK(clk), .D(p[3]), .RESET_B(hi), .Q(q[3]));
  sg13g2_dfrbp_1 u_q4 (.CLK(clk), .D(p[4]), .RESET_B(hi), .Q(q[4]));
  sg13g2_dfrbp_1 u_q5 (.CLK(clk), .D(p[5]), .RESET_B(hi), .Q(q[5]));
  sg13g2_dfrbp_1 u_q6 (.CLK(clk), .D(p[6]), .RESET_B(hi), .Q(q[6]));
  sg13g2_dfrbp_1 u_q7 (.CLK(clk), .D(p[7]), .RESET_B(hi), .Q(q[7]));
endmodule
