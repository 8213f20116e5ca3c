// Self-checking testbench of gazelle_mdac_logic driven by a real-number model of the MDAC stage.
`timescale 1ns / 1ps

module stage_tb;

  // STAGE
  localparam real VREF = 0.5;
  localparam real AMPLITUDE = 0.5;          // differential, the S/H's full scale
  localparam real OFFSET_HI = 0.040;        // comparator offsets, within the Vref/4 redundancy
  localparam real OFFSET_LO = -0.055;
  localparam real NOISE = 0.005;            // peak, uniform, each decision
  localparam integer CYCLES = 600;
  localparam integer PERIODS = 19;          // sine periods over the run, coprime with CYCLES

  // TIMING, ns from CLK's rise
  localparam real PERIOD = 50.0;
  localparam real STEP = 0.05;
  localparam real P2E_FALL = 0.1;           // the sampling instant and the comparators' latch edge
  localparam real P1_RISE = 1.1;
  localparam real CLK_FALL = 25.0;
  localparam real P1_FALL = 25.2;
  localparam real P2E_RISE = 26.5;          // the comparators return to undecided
  localparam real OUT_LEAD = 0.05;          // a comparator's output settles this long before its DONE
  localparam real SETTLE = 2.5;             // inputs still this long before the outputs are compared
  localparam real RESIDUE_READ = 35.0;
  localparam real RECOVERY = 2.0;           // no RSTN edge this close to CLK's fall

  // CYCLE KINDS, in per mille
  localparam integer LATE = 120;
  localparam integer UNDECIDED = 70;
  localparam integer UPSET = 50;
  localparam integer RESET = 40;

  logic HI, LO, DONE_HI, DONE_LO, P1, CLK, RSTN;
  wire SEL_UP, SEL_MID, SEL_DN, D1, D0, ERR;

  gazelle_mdac_logic dut (.HI(HI), .LO(LO), .DONE_HI(DONE_HI), .DONE_LO(DONE_LO), .P1(P1), .CLK(CLK), .RSTN(RSTN),
                          .SEL_UP(SEL_UP), .SEL_MID(SEL_MID), .SEL_DN(SEL_DN), .D1(D1), .D0(D0), .ERR(ERR));

  // Per cycle: the held input, each comparator's decision and DONE time (never for an undecided
  // comparator), its undecided output level, and one reset pulse in absolute time.
  real vin [0:CYCLES];
  logic decision_hi [0:CYCLES];
  logic decision_lo [0:CYCLES];
  real done_hi_at [0:CYCLES];
  real done_lo_at [0:CYCLES];
  logic idle_hi [0:CYCLES + 1];
  logic idle_lo [0:CYCLES + 1];
  logic upset [0:CYCLES];
  real reset_from [0:CYCLES];
  real reset_to [0:CYCLES];

  integer seed = 20261226;
  integer failures = 0;
  integer model_errors = 0;
  integer checks = 0;
  integer residue_checks = 0;
  integer count_up = 0, count_middle = 0, count_down = 0, count_error = 0;
  integer count_late = 0, count_undecided = 0, count_resets = 0;
  real worst_residue = 0.0;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic integer code_of(input logic hi, input logic lo);
    code_of = hi && lo ? 1 : (!hi && !lo ? -1 : 0);
  endfunction

  // STIMULUS
  task automatic plan;
    integer cycle;
    integer roll;
    real start;
    for (cycle = 0; cycle <= CYCLES + 1; cycle = cycle + 1) begin
      idle_hi[cycle] = $random(seed);
      idle_lo[cycle] = $random(seed);
    end
    for (cycle = 0; cycle <= CYCLES; cycle = cycle + 1) begin
      vin[cycle] = AMPLITUDE * $sin(2.0 * 3.14159265358979 * PERIODS * (cycle + P2E_FALL / PERIOD) / CYCLES + 0.3);
      decision_hi[cycle] = vin[cycle] > VREF / 4.0 + OFFSET_HI + uniform(-NOISE, NOISE);
      decision_lo[cycle] = vin[cycle] > -VREF / 4.0 + OFFSET_LO + uniform(-NOISE, NOISE);
      done_hi_at[cycle] = P2E_FALL + uniform(0.1, 1.0);
      done_lo_at[cycle] = P2E_FALL + uniform(0.1, 1.0);
      upset[cycle] = 1'b0;
      reset_from[cycle] = -1.0;
      reset_to[cycle] = -1.0;

      roll = $unsigned($random(seed)) % 1000;
      if (roll < LATE) begin
        // late: one or both decisions come while P1 is high
        if (roll % 3 != 1) done_hi_at[cycle] = P1_RISE + uniform(0.3, 20.0);
        if (roll % 3 != 0) done_lo_at[cycle] = P1_RISE + uniform(0.3, 20.0);
      end else if (roll < LATE + UNDECIDED) begin
        // undecided: DONE never rises on one or both
        if (roll % 3 != 1) done_hi_at[cycle] = PERIOD;
        if (roll % 3 != 0) done_lo_at[cycle] = PERIOD;
      end else if (roll < LATE + UNDECIDED + UPSET) begin
        // a comparator upset: HI without LO
        decision_hi[cycle] = 1'b1;
        decision_lo[cycle] = 1'b0;
        upset[cycle] = 1'b1;
      end
      if (cycle > 0 && ($unsigned($random(seed)) % 1000) < RESET) begin
        start = cycle * PERIOD + uniform(0.0, PERIOD);
        reset_from[cycle] = start;
        reset_to[cycle] = start + uniform(1.0, 70.0);
      end
    end
    // the first cycle resets from power-up until P1
    reset_from[0] = 0.0;
    reset_to[0] = 10.0;
  endtask

  function automatic logic near_clock_fall(input real time_ns);
    real phase;
    phase = time_ns - PERIOD * $floor(time_ns / PERIOD);
    near_clock_fall = phase > CLK_FALL - RECOVERY && phase < CLK_FALL + RECOVERY;
  endfunction

  // A pulse lasts under two periods, so only the last three cycles' pulses can cover time_ns.
  function automatic logic in_reset(input real time_ns, input integer now_cycle);
    integer cycle;
    in_reset = 1'b0;
    for (cycle = now_cycle < 2 ? 0 : now_cycle - 2; cycle <= now_cycle; cycle = cycle + 1)
      if (time_ns >= reset_from[cycle] && time_ns < reset_to[cycle]) in_reset = 1'b1;
  endfunction

  // CHECKS
  logic [2:0] expected_selects;
  logic [2:0] expected_register;
  logic [6:0] last_inputs;
  real last_change;
  logic checked;

  task automatic compare(input real now, input integer cycle);
    logic [5:0] seen;
    logic [5:0] wanted;
    integer bit_index;
    seen = {SEL_UP, SEL_MID, SEL_DN, D1, D0, ERR};
    wanted = {expected_selects, expected_register};
    checks = checks + 1;
    if (seen !== wanted && failures < 20)
      $display("FAIL at %0.2f ns, cycle %0d: SEL_UP SEL_MID SEL_DN D1 D0 ERR = %b, expected %b", now, cycle, seen, wanted);
    for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
      failures = failures + (seen[bit_index] !== wanted[bit_index]);
  endtask

  task automatic check_residue(input real now, input integer cycle);
    integer code;
    real residue;
    real model_residue;
    model_residue = vin[cycle] - code_of(decision_hi[cycle], decision_lo[cycle]) * VREF / 2.0;
    model_residue = 2.0 * model_residue;
    if (model_residue > VREF || model_residue < -VREF) begin
      model_errors = model_errors + 1;
      $display("MODEL at cycle %0d: vin %0.4f V gives residue %0.4f V", cycle, vin[cycle], model_residue);
    end
    code = D1 === 1'b1 && D0 === 1'b0 ? 1 : (D1 === 1'b0 && D0 === 1'b1 ? 0 : (D1 === 1'b0 && D0 === 1'b0 ? -1 : 2));
    residue = 2.0 * vin[cycle] - code * VREF;
    residue_checks = residue_checks + 1;
    if (residue > VREF || residue < -VREF) begin
      failures = failures + 1;
      $display("FAIL at %0.2f ns, cycle %0d: residue %0.4f V from code D1 D0 = %b%b", now, cycle, residue, D1, D0);
    end
    if ((residue < 0.0 ? -residue : residue) > worst_residue) worst_residue = residue < 0.0 ? -residue : residue;
  endtask

  // RUN
  real now;
  real phase;
  integer step;
  integer cycle;
  logic done_hi_now, done_lo_now;
  logic clock_before;
  logic reset_before;
  logic reset_since_fall;
  logic [2:0] one_hot;

  initial begin
    plan();
    for (cycle = 0; cycle <= CYCLES; cycle = cycle + 1) begin
      if (reset_from[cycle] >= 0.0 && near_clock_fall(reset_from[cycle]))
        reset_from[cycle] = reset_from[cycle] + 2.0 * RECOVERY + 0.5;
      if (reset_to[cycle] <= reset_from[cycle])
        reset_to[cycle] = reset_from[cycle] + 1.0;
      if (reset_from[cycle] >= 0.0 && near_clock_fall(reset_to[cycle]))
        reset_to[cycle] = reset_to[cycle] + 2.0 * RECOVERY + 0.5;
    end

    {HI, LO, DONE_HI, DONE_LO, P1, CLK, RSTN} = 7'b0;
    expected_selects = 3'b000;
    expected_register = 3'b000;
    last_inputs = 7'bx;
    last_change = 0.0;
    checked = 1'b1;
    clock_before = 1'b0;
    reset_before = 1'b0;
    reset_since_fall = 1'b1;

    for (step = 0; step < $rtoi(CYCLES * PERIOD / STEP + 0.5); step = step + 1) begin
      now = step * STEP;
      cycle = $rtoi($floor(now / PERIOD + 1e-9));
      phase = now - cycle * PERIOD;
      if (phase < 1e-6) phase = 0.0;

      // INPUTS
      CLK = phase < CLK_FALL;
      P1 = phase >= P1_RISE && phase < P1_FALL;
      RSTN = !in_reset(now, cycle);
      done_hi_now = phase >= done_hi_at[cycle] && phase < P2E_RISE;
      done_lo_now = phase >= done_lo_at[cycle] && phase < P2E_RISE;
      DONE_HI = done_hi_now;
      DONE_LO = done_lo_now;
      if (phase >= P2E_RISE) begin
        HI = idle_hi[cycle + 1];
        LO = idle_lo[cycle + 1];
      end else begin
        HI = phase >= done_hi_at[cycle] - OUT_LEAD ? decision_hi[cycle] : idle_hi[cycle];
        LO = phase >= done_lo_at[cycle] - OUT_LEAD ? decision_lo[cycle] : idle_lo[cycle];
      end

      // REFERENCE
      case (code_of(decision_hi[cycle], decision_lo[cycle]))
        1: one_hot = 3'b100;
        0: one_hot = 3'b010;
        default: one_hot = 3'b001;
      endcase
      expected_selects = P1 && RSTN && done_hi_now && done_lo_now ? one_hot : 3'b000;
      if (!RSTN) begin
        expected_register = 3'b000;
        reset_since_fall = 1'b1;
      end else if (clock_before && !CLK) begin
        reset_since_fall = 1'b0;
        if (done_hi_now && done_lo_now)
          expected_register = {one_hot[2], one_hot[1], decision_hi[cycle] && !decision_lo[cycle]};
        else
          expected_register = 3'b011;
        if (cycle > 0) begin
          count_up = count_up + (expected_register == 3'b100);
          count_middle = count_middle + (expected_register == 3'b010);
          count_down = count_down + (expected_register == 3'b000);
          count_error = count_error + (done_hi_now && done_lo_now && expected_register[0]);
          count_late = count_late + (done_hi_at[cycle] > P1_RISE && done_hi_at[cycle] < CLK_FALL
                                     || done_lo_at[cycle] > P1_RISE && done_lo_at[cycle] < CLK_FALL);
          count_undecided = count_undecided + !(done_hi_now && done_lo_now);
        end
      end
      clock_before = CLK;
      if (reset_before && !RSTN && cycle > 0) count_resets = count_resets + 1;
      reset_before = RSTN;

      if ({HI, LO, DONE_HI, DONE_LO, P1, CLK, RSTN} !== last_inputs) begin
        last_inputs = {HI, LO, DONE_HI, DONE_LO, P1, CLK, RSTN};
        last_change = now;
        checked = 1'b0;
      end
      #(STEP / 2.0);

      // OUTPUTS
      if (!checked && now - last_change >= SETTLE - 1e-6) begin
        compare(now, cycle);
        checked = 1'b1;
      end
      if (phase > RESIDUE_READ - STEP / 2.0 && phase < RESIDUE_READ + STEP / 2.0 && cycle > 0 && !reset_since_fall
          && done_hi_at[cycle] < CLK_FALL && done_lo_at[cycle] < CLK_FALL && !upset[cycle])
        check_residue(now, cycle);
      #(STEP / 2.0);
    end

    $display("cycles = %0d", CYCLES - 1);
    $display("checks = %0d", checks);
    $display("residue_checks = %0d", residue_checks);
    $display("worst_residue_v = %0.4f", worst_residue);
    $display("cycles_up = %0d", count_up);
    $display("cycles_middle = %0d", count_middle);
    $display("cycles_down = %0d", count_down);
    $display("cycles_error = %0d", count_error);
    $display("cycles_late = %0d", count_late);
    $display("cycles_undecided = %0d", count_undecided);
    $display("resets = %0d", count_resets);
    $display("model_errors = %0d", model_errors);
    $display("failures = %0d", failures + model_errors);
    $finish;
  end

endmodule
