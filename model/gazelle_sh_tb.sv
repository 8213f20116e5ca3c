// Testbench that drives the sample-and-hold model with a coherent sine and writes its held samples.
`timescale 1ps / 1fs
module gazelle_sh_tb #(
  parameter real STEP = 100e-12                   // solver tick, s
);

  localparam real PI = 3.14159265358979;

  // STIMULUS, FROM PLUSARGS
  real fs = 20e6;                                 // sample rate, Hz
  real amplitude = 0.5;                           // differential peak, V
  real vcm_level = 0.8;
  real hold_delay = 1e-9;                         // CLK falling to the hold edge, s
  real read_after = 20e-9;                        // CLK falling to the read, s
  real step_at = -1.0;                            // > 0: a differential step of amplitude at this time, no sine
  int  samples = 64;
  int  bin = 31;
  int  warmup = 12;
  string out_path = "held.txt";

  logic tick = 1'b0;
  logic p1e, p2;
  real inp, inn, vcm, outp, outn;
  real fin, period, now, half;
  int fd, recorded, count, per_period, hold_ticks, read_ticks;
  longint ticks = 0;

  gazelle_sh #(.STEP(STEP)) dut (.tick(tick), .p1e(p1e), .p2(p2), .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn));

  initial begin
    void'($value$plusargs("fs=%f", fs));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("vcm=%f", vcm_level));
    void'($value$plusargs("hold_delay=%f", hold_delay));
    void'($value$plusargs("read_after=%f", read_after));
    void'($value$plusargs("step_at=%f", step_at));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("warmup=%d", warmup));
    void'($value$plusargs("out=%s", out_path));
    if (hold_delay <= 0.0 || hold_delay >= read_after || read_after >= 0.5 / fs)
      $fatal(1, "gazelle_sh_tb: need 0 < hold_delay < read_after < half a period");
    period = 1.0 / fs;
    fin = bin * fs / samples;
    per_period = $rtoi(period / STEP + 0.5);
    hold_ticks = $rtoi(hold_delay / STEP + 0.5);
    read_ticks = $rtoi(read_after / STEP + 0.5);
    if (hold_ticks < 2) $fatal(1, "gazelle_sh_tb: hold_delay must span two ticks at least");
    if (per_period % 2 != 0 || $abs(per_period * STEP - period) > 1e-3 * STEP)
      $fatal(1, "gazelle_sh_tb: the period is not an even number of %g s ticks", STEP);
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "gazelle_sh_tb: cannot write %s", out_path);
    recorded = 0;
  end

  // CLOCK PHASES, SOURCE AND READS
  // CLK is high for the first half of each period. P1E tracks from hold_delay after CLK rises
  // to CLK falling, the sampling instant; P2 holds from hold_delay after CLK falls to CLK
  // rising. Each held sample is read read_after past CLK falling, as the transistor bench reads it.
  // Phases are counted in whole ticks, so every sampling instant falls on the same tick of its period.
  always #(STEP * 0.5e12) begin
    tick = ~tick;
    if (!tick) begin
      count = ticks % per_period;
      now = ticks * STEP;
      if (count == per_period / 2 + read_ticks && ticks / per_period >= warmup) begin
        $fdisplay(fd, "%.12e", outp - outn);
        recorded++;
        if (recorded == samples) begin
          $fclose(fd);
          $finish;
        end
      end
      p1e = count >= hold_ticks && count <= per_period / 2;
      p2 = count >= per_period / 2 + hold_ticks;
      vcm = vcm_level;
      if (step_at > 0.0)
        half = now >= step_at ? 0.25 * amplitude : -0.25 * amplitude;
      else
        half = 0.5 * amplitude * $sin(2.0 * PI * fin * now);
      inp = vcm_level + half;
      inn = vcm_level - half;
      ticks++;
    end
  end

endmodule
