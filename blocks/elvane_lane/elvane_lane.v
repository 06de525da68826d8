// First routed block of the lane: one bias cell feeds every CML row over the VBN spine, a
// chain of three buffers runs from A/A_N through rows 0 and 1, and a latch two rows high in
// rows 2 and 3 samples it on CLK through a clock buffer.

module elvane_lane (A, A_N, CLK, CLK_N, Y, Y_N, VREF, LPBK, LPBK_N, VDD, VSS);
  input A, A_N, CLK, CLK_N, VREF, LPBK;
  output Y, Y_N, LPBK_N;
  inout VDD, VSS;

  wire VBN;
  wire stage0, stage0_n, stage1, stage1_n, stage2, stage2_n, clock, clock_n;

  // row 0
  elvane_bias bias (.VREF(VREF), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  elvane_cmlbuf_2 row0_buffer (.A(A), .A_N(A_N), .Y(stage0), .Y_N(stage0_n), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  sg13g2_inv_1 lpbk_inverter (.A(LPBK), .Y(LPBK_N));

  // row 1
  elvane_cmlbuf_2 row1_buffer0 (.A(stage0), .A_N(stage0_n), .Y(stage1), .Y_N(stage1_n), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  elvane_cmlbuf_2 row1_buffer1 (.A(stage1), .A_N(stage1_n), .Y(stage2), .Y_N(stage2_n), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // rows 2 and 3
  elvane_cmlbuf_2 row2_clock_buffer (.A(CLK), .A_N(CLK_N), .Y(clock), .Y_N(clock_n), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  elvane_cmllat_2 row2_latch (.D(stage2), .D_N(stage2_n), .CLK(clock), .CLK_N(clock_n), .Q(Y), .Q_N(Y_N),
                              .VBN(VBN), .VDD(VDD), .VSS(VSS));
endmodule
