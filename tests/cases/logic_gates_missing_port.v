/* Hand-written in the form of a Yosys gate netlist, for the SPICE writer's tests */

module small(A, B, CLK, Y, Q);
  input A;
  wire A;
  input B;
  wire B;
  input CLK;
  wire CLK;
  output Y;
  wire Y;
  output Q;
  wire Q;
  wire _0_;
  wire [1:0] _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_),
    .Y(_1_[1])
  );
  sky130_fd_sc_hd__dfxtp_1 \q_reg (
    .CLK(CLK),
    .D(_1_[1]),
    .Q(Q)
  );
  assign Y = _1_[1];
endmodule
