// Real-number modulator model

// Keep the package and every block in one file, which the file-name lint would flag
/* verilator lint_off DECLFILENAME */

package modulator_parameters;

  localparam int GAIN_POINTS = 5;
  localparam real FULL_SCALE_V = 0.6;
  localparam real OSR = 128.0;

  // FIA gain against the integrator's own output: GAIN_POINTS points (output level in FS, gain in dB)
  // in rising order of level
  typedef struct {
    real level[GAIN_POINTS];
    real db[GAIN_POINTS];
  } gain_table_t;

  // Every parameter of the model, in one place. harness.sv reads them by these names, with the gain
  // tables as gain1_level_1 .. gain1_level_5, gain1_db_1 .. gain1_db_5 and the same for gain2.
  typedef struct {
    real a1;                     // Cs1 / Cint1
    real b2;                     // Cs2 / Cint2
    real c2;                     // Cd2 / Cint2
    real dac_level;              // DAC level fed back, +dac_level or -dac_level (FS)
    gain_table_t gain1;          // FIA1 gain table
    gain_table_t gain2;          // FIA2 gain table
    real settle1;                // Untransferred fraction of each packet at the end of integrator1's phase
    real settle2;                // The same for integrator2
    real offset1;                // Input-referred offset of integrator1 (FS), added to x
    real comparator_offset;      // Comparator offset at y2 (FS)
    real comparator_hysteresis;  // Comparator hysteresis (FS), in favour of the previous decision
    real noise_uv;               // In-band input-referred noise (uV rms in the 20 kHz band)
    real seed;                   // Seed of the noise source, an integer from 0 to 2**53
  } parameters_t;

  // Gain in dB at an output level: linear in dB between points, held at the end values beyond the ends
  function automatic real gain_db(input gain_table_t gains, input real level);
    if (level <= gains.level[0]) return gains.db[0];
    for (int point = 1; point < GAIN_POINTS; point++)
      if (level <= gains.level[point])
        return gains.db[point - 1] + (gains.db[point] - gains.db[point - 1])
               * (level - gains.level[point - 1]) / (gains.level[point] - gains.level[point - 1]);
    return gains.db[GAIN_POINTS - 1];
  endfunction

  // Standard deviation of the noise added to x each sample (FS). White noise added per sample puts
  // 1/OSR of its power into the band, so an in-band rms of noise_uv needs sqrt(OSR) times as much
  // per sample.
  function automatic real noise_sigma(input real noise_uv);
    return noise_uv * 1e-6 * $sqrt(OSR) / FULL_SCALE_V;
  endfunction

endpackage


// Switched-capacitor integrator with a finite FIA gain and incomplete charge transfer
//
// At each rising edge of integrate the sampling capacitor (sample_weight = Cs/Cint, charged to
// sample_level) and the DAC capacitor (dac_weight = Cd/Cint, charged to dac_level) give their charge to
// Cint. With a finite gain A the summing node keeps -y/A, so
//
//     y[n] = pole y[n-1] + scale (1 - settle) (sample_weight sample_level - dac_weight dac_level)
//     scale = 1 / (1 + (1 + ratio) / A),  pole = 1 - (ratio / A) scale
//
// where ratio is all the capacitance switched onto the summing node over Cint. A comes from the gain
// table at the output y[n-1] that the FIA holds before the transfer. settle is the fraction of each
// packet's charge left untransferred at the end of the phase.
module integrator
  import modulator_parameters::*;
(
  input  logic        integrate,
  input  logic        reset,
  input  real         ratio,
  input  real         sample_weight,
  input  real         sample_level,
  input  real         dac_weight,
  input  real         dac_level,
  input  gain_table_t gain_table,
  input  real         settle,
  output real         y
);
  // Output after one transfer, from the output that the FIA holds before it
  function automatic real transfer(input real held);
    real gain = 10.0 ** (gain_db(gain_table, held) / 20.0);
    real scale = 1.0 / (1.0 + (1.0 + ratio) / gain);
    real pole = 1.0 - (ratio / gain) * scale;
    return pole * held + scale * sample_weight * (1.0 - settle) * sample_level
                       - scale * dac_weight * (1.0 - settle) * dac_level;
  endfunction

  always @(posedge integrate or posedge reset) begin
    if (reset) y <= 0.0;
    else y <= transfer(y);
  end
endmodule


// DAC: the references give +level for a decision of 1 and -level for 0
module dac (
  input  logic decision,
  input  real  level,
  output real  out
);
  assign out = decision ? level : -level;
endmodule


// Comparator with an offset and hysteresis, strobed at the falling edge of strobe
//
//     d[n+1] = sign(y2 - offset + (hysteresis / 2) d[n]),  sign(0) = +1
//
// so it favours its previous decision. decision 1 means d = +1.
module comparator (
  input  logic strobe,
  input  logic reset,
  input  real  y,
  input  real  offset,
  input  real  hysteresis,
  output logic decision
);
  always @(negedge strobe or posedge reset) begin
    if (reset) decision <= 1'b1;
    else decision <= y - offset + (hysteresis / 2.0) * (decision ? 1.0 : -1.0) >= 0.0;
  end
endmodule


// Seeded Gaussian noise, one value per sample, drawn at the falling edge of draw and at reset
//
// xorshift64* seeded through splitmix64, and Box-Muller from two uniforms in (0, 1]. Only integer
// arithmetic modulo 2**64 and $ln, $sqrt and $cos enter, so a seed gives the same sequence on every
// machine with a correctly rounded libm. The noise is sigma times a standard Gaussian, with
// sigma = noise_sigma(noise_uv) (FS) from the package.
module noise_source
  import modulator_parameters::*;
(
  input  logic draw,
  input  logic reset,
  input  real  noise_uv,
  input  real  seed,
  output real  noise
);
  localparam real TWO_PI = 6.283185307179586;
  longint unsigned state;

  function automatic longint unsigned splitmix64(input longint unsigned value);
    longint unsigned mixed = value + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // Uniform in (0, 1] from the top 53 bits of the next xorshift64* output
  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return real'(((state * 64'h2545F4914F6CDD1D) >> 11) + 64'd1) * 2.0 ** -53;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  // The state advances twice within a draw, so it takes blocking assignments
  /* verilator lint_off BLKSEQ */
  always @(negedge draw or posedge reset) begin
    if (reset) begin
      state = splitmix64(longint'(seed));
      if (state == 64'd0) state = 64'h9E3779B97F4A7C15;
    end
    noise <= noise_sigma(noise_uv) * gaussian();
  end
  /* verilator lint_on BLKSEQ */
endmodule


// Modulator loop, in FS where full scale 1 is 0.6 V differential
//
//     y1[n]   = y1[n-1] + a1 (x[n] - d[n])
//     y2[n+1] = y2[n] + b2 y1[n] - c2 d[n]
//     d[n+1]  = sign(y2[n+1])
//
// Each sample is one cycle of the two phases. Integrator1 transfers on the rise of p2, integrator2 on
// the rise of p1, and the comparator decides and the noise source draws on the fall of p1. The three
// events stay distinct, because each block takes the value that the one before it has just settled.
module modulator
  import modulator_parameters::*;
(
  input  logic        p1,
  input  logic        p2,
  input  logic        reset,
  input  real         x,
  input  parameters_t p,
  output logic        decision,
  output real         y1,
  output real         y2
);
  real noise, feedback, sampled;

  noise_source noise_source (
    .draw(p1), .reset, .noise_uv(p.noise_uv), .seed(p.seed), .noise
  );

  dac dac (.decision, .level(p.dac_level), .out(feedback));

  // The offset and the noise are input-referred, so they add to x on Cs1
  assign sampled = x + p.offset1 + noise;

  // Cs1 samples the input and then the DAC level through its bottom plate, so integrator1's packet is
  // a1 (x - d) and it has no separate DAC capacitor
  integrator integrator1 (
    .integrate(p2), .reset, .ratio(p.a1),
    .sample_weight(p.a1), .sample_level(sampled - feedback), .dac_weight(0.0), .dac_level(0.0),
    .gain_table(p.gain1), .settle(p.settle1), .y(y1)
  );

  // Cs2 samples y1 and Cd2 the DAC level, both onto the summing node
  integrator integrator2 (
    .integrate(p1), .reset, .ratio(p.b2 + p.c2),
    .sample_weight(p.b2), .sample_level(y1), .dac_weight(p.c2), .dac_level(feedback),
    .gain_table(p.gain2), .settle(p.settle2), .y(y2)
  );

  comparator comparator (
    .strobe(p1), .reset, .y(y2), .offset(p.comparator_offset),
    .hysteresis(p.comparator_hysteresis), .decision
  );
endmodule
