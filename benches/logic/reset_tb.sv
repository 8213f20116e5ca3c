// Reset test of gazelle_mdac_logic: unknown or floating outputs from reset on.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 50.0;
  localparam real STEP = 0.5;
  localparam integer CYCLES = 40;
  localparam real RELEASE = 120.0;  // RSTN rises in P1 of the third cycle
  localparam real CHECK_FROM = 1.0;  // after RSTN's first low, one unit delay of the kit's flip-flops

  logic HI, LO, DONE_HI, DONE_LO, P1, CLK, RSTN;
  wire SEL_UP, SEL_MID, SEL_DN, D1, D0, ERR;
  integer seed = 1426;
  integer unknown = 0;
  integer samples = 0;
  real now;
  real phase;

  gazelle_mdac_logic dut (.HI(HI), .LO(LO), .DONE_HI(DONE_HI), .DONE_LO(DONE_LO), .P1(P1), .CLK(CLK), .RSTN(RSTN),
                          .SEL_UP(SEL_UP), .SEL_MID(SEL_MID), .SEL_DN(SEL_DN), .D1(D1), .D0(D0), .ERR(ERR));

  initial begin
    // POWER-UP
    // The comparators' outputs are unknown until they first reset, so they stay X through reset.
    RSTN = 1'b0;
    {HI, LO, DONE_HI, DONE_LO} = 4'bxxxx;
    // CLK starts high: a start from X to 0 would be a falling edge that no chip sees.
    CLK = 1'b1;
    P1 = 1'b0;

    for (now = 0.0; now < CYCLES * PERIOD; now = now + STEP) begin
      phase = now - PERIOD * $floor(now / PERIOD);
      CLK = phase < 25.0;
      P1 = phase >= 1.0 && phase < 25.0;
      RSTN = now >= RELEASE;
      if (now >= RELEASE) begin
        if (phase == 0.5 || $isunknown({HI, LO})) begin
          HI = $random(seed);
          LO = $random(seed);
        end
        DONE_HI = phase >= 1.0 && phase < 26.5 && (($random(seed) & 7) != 0 || DONE_HI === 1'b1);
        DONE_LO = phase >= 1.0 && phase < 26.5 && (($random(seed) & 7) != 0 || DONE_LO === 1'b1);
      end
      #(STEP / 2.0);

      // CHECK
      if (now + STEP / 2.0 >= CHECK_FROM) begin
        samples = samples + 6;
        unknown = unknown + $isunknown(SEL_UP) + $isunknown(SEL_MID) + $isunknown(SEL_DN)
                          + $isunknown(D1) + $isunknown(D0) + $isunknown(ERR);
      end
      #(STEP / 2.0);
    end

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
