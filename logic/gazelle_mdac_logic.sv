// Sub-ADC decoder and output register of the 1.5-bit MDAC stage.
module gazelle_mdac_logic (
  input  logic HI,       // comparator at +Vref/4
  input  logic LO,       // comparator at -Vref/4
  input  logic DONE_HI,
  input  logic DONE_LO,
  input  logic P1,
  input  logic CLK,
  input  logic RSTN,
  output logic SEL_UP,   // D = +1
  output logic SEL_MID,  // D = 0
  output logic SEL_DN,   // D = -1
  output logic D1,
  output logic D0,
  output logic ERR
);

  logic done;
  logic up;
  logic middle;
  logic down;
  logic enable;

  // DECODE
  // HI without LO cannot come from a working pair of comparators, so it takes the middle code.
  assign done   = DONE_HI & DONE_LO;
  assign up     = HI & LO;
  assign middle = HI ^ LO;
  assign down   = ~(HI | LO);

  // SELECTS
  // Both DONE flags gate the selects, so a late or missing decision never reaches a DAC line.
  assign enable  = P1 & done & RSTN;
  assign SEL_UP  = enable & up;
  assign SEL_MID = enable & middle;
  assign SEL_DN  = enable & down;

  // OUTPUT REGISTER
  // An edge that finds a comparator undecided stores the middle code with ERR set.
  always_ff @(negedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      {D1, D0, ERR} <= 3'b000;
    end else if (!done) begin
      {D1, D0, ERR} <= 3'b011;
    end else begin
      {D1, D0, ERR} <= {up, middle, HI & ~LO};
    end
  end

endmodule
