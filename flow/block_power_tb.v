// Activity of otadia_block for OpenSTA's report_power (reports/block_power.md):
// the vector sequence of sim/block_tran.py (all 8 input vectors, one per
// power-clock period Tc = 10 ns at the 50 MHz transition frequency, vector i
// being {a, b, c} = i) repeated CYCLES times, dumped to a VCD. The sequence is
// cyclic (7 -> 0 between repetitions), as the transistor-level window is (its
// settling clocks hold vector 7); the X -> value changes at time 0 weigh
// 1/CYCLES of a repetition.
`timescale 1ns/1ps
module block_power_tb;
  parameter CYCLES = 100;
  reg a, b, c;
  wire y_chain, y_nand, y_and, y_buf, y_notc, y_one;
  integer i, k;
  otadia_block dut (.a(a), .b(b), .c(c), .y_chain(y_chain), .y_nand(y_nand), .y_and(y_and),
                    .y_buf(y_buf), .y_notc(y_notc), .y_one(y_one));
  initial begin
    $dumpfile(`VCD_FILE);
    $dumpvars(0, dut);
    for (k = 0; k < CYCLES; k = k + 1)
      for (i = 0; i < 8; i = i + 1) begin
        {a, b, c} = i[2:0];
        #10;
      end
    $finish;
  end
endmodule
