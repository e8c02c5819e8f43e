// Real-number model of rxfe: two hold paths that share charge with CI into a damped switched-capacitor high-pass.
`timescale 1ns / 1ps

module rxfe_model (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic ph,       // from ctrl; latched at each rising clk edge, 1 makes path A track
    output real  outp,
    output real  outn,
    output logic track_a,  // path A tracking (p1), path B driving X
    output logic phases_on // a known select was latched at the last edge
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PERIOD = 100e-9;  // clk, the specification's 10 MHz
  localparam int  HISTORY = 128;    // input points kept for the sampling instants

  // PARAMETERS
  // Design values; +rxfe_params=FILE replaces any of them with "name value" lines in SI units.
  real ch_a = 4.0e-12;         // hold capacitor of path A, one side
  real ch_b = 4.0e-12;         // hold capacitor of path B, one side
  real ci = 1.785e-12;         // charge-sharing capacitor, X to the virtual ground
  real cf = 1.470e-12;         // feedback capacitor
  real cd1 = 0.105e-12;        // damping capacitor across CF in p1
  real cd2 = 0.105e-12;        // damping capacitor across CF in p2
  real cx = 0.0;               // parasitic at X
  real cg = 0.0;               // parasitic at the virtual ground
  real a0 = 1e9;               // OTA DC gain
  real tau_ota = 0.0;          // closed-loop settling time constant
  real t_gap = 2e-9;           // non-overlap gap after the rising clk edge
  real t_sample_a = 1e-9;      // path A's sampling instant after the rising clk edge
  real t_sample_b = 1e-9;      // path B's
  real tau_a = 0.0;            // path A's track time constant (source, switch and CH)
  real tau_b = 0.0;            // path B's
  real offset_a = 0.0;         // differential offset that path A leaves on its CH
  real offset_b = 0.0;         // path B's
  real temperature = 300.15;   // kelvin, for kT/C
  real vcmo = 0.71;            // output common mode at tt
  real noise = 0.0;            // 1 adds kT/C noise
  integer seed = 1;

  // STATE
  real history_t[HISTORY];
  real history_v[HISTORY];
  int  history_count = 0;
  int  history_last = 0;
  real held_a = 0.0, held_b = 0.0;  // differential voltage on each CH
  real x = 0.0, g = 0.0, y = 0.0;   // X, virtual ground and inverted output, differential
  real cd1_left = 0.0, cd2_left = 0.0;  // differential voltage left on each CD by its reset
  logic range_warned = 1'b0;
  string parameter_file;

  initial begin
    outp = vcmo;
    outn = vcmo;
    track_a = 1'bx;
    phases_on = 1'b0;
    if ($value$plusargs("rxfe_params=%s", parameter_file)) read_parameters(parameter_file);
    void'($value$plusargs("rxfe_seed=%d", seed));
    check_parameters();
    outp = vcmo;
    outn = vcmo;
  end

  task automatic read_parameters(input string path);
    integer handle, count;
    reg [8*32-1:0] name;  // Icarus's $fscanf does not fill a string
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "rxfe_model: cannot open parameter file %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count == 2) set_parameter(name, value);
      else if (count > 0) $fatal(1, "rxfe_model: %s: unreadable line at %0s", path, name);
    end
    $fclose(handle);
  endtask

  task automatic set_parameter(input reg [8*32-1:0] name, input real value);
    case (name)
      "ch_a": ch_a = value;
      "ch_b": ch_b = value;
      "ci": ci = value;
      "cf": cf = value;
      "cd1": cd1 = value;
      "cd2": cd2 = value;
      "cx": cx = value;
      "cg": cg = value;
      "a0": a0 = value;
      "tau_ota": tau_ota = value;
      "t_gap": t_gap = value;
      "t_sample_a": t_sample_a = value;
      "t_sample_b": t_sample_b = value;
      "tau_a": tau_a = value;
      "tau_b": tau_b = value;
      "offset_a": offset_a = value;
      "offset_b": offset_b = value;
      "temperature": temperature = value;
      "vcmo": vcmo = value;
      "noise": noise = value;
      "seed": seed = $rtoi(value);
      default: $fatal(1, "rxfe_model: unknown parameter %0s", name);
    endcase
  endtask

  task automatic check_parameters();
    if (ch_a <= 0 || ch_b <= 0 || ci <= 0 || cf <= 0 || cd1 < 0 || cd2 < 0 || cx < 0 || cg < 0)
      $fatal(1, "rxfe_model: capacitors must be positive");
    if (a0 <= 1.0) $fatal(1, "rxfe_model: OTA gain %g is not above 1", a0);
    if (tau_ota < 0 || tau_a < 0 || tau_b < 0 || temperature <= 0)
      $fatal(1, "rxfe_model: time constants and temperature must not be negative");
    if (t_gap <= 0 || t_gap >= PERIOD / 2 || t_sample_a < 0 || t_sample_b < 0
        || t_sample_a >= t_gap || t_sample_b >= t_gap)
      $fatal(1, "rxfe_model: sampling instants must fall inside the gap after the edge");
  endtask

  // INPUT HISTORY
  always @(inp or inn) begin
    if (inp != inp || inn != inn) $fatal(1, "rxfe_model: input is not a number at %t", $realtime);
    history_last = (history_last + 1) % HISTORY;
    history_t[history_last] = $realtime * 1e-9;
    history_v[history_last] = inp - inn;
    if (history_count < HISTORY) history_count++;
  end

  // Input difference at time t, linear between the points that the driver wrote
  function automatic real input_at(input real t);
    int newer, older, k;
    newer = history_last;
    if (history_count == 0) return 0.0;
    if (t >= history_t[newer]) return history_v[newer];
    for (k = 1; k < history_count; k++) begin
      older = (history_last - k + HISTORY) % HISTORY;
      if (history_t[older] <= t)
        return history_v[older] + (history_v[newer] - history_v[older])
               * (t - history_t[older]) / (history_t[newer] - history_t[older]);
      newer = older;
    end
    $fatal(1, "rxfe_model: input at %g s is older than the history kept", t);
  endfunction

  function automatic real gauss(input real sigma);
    integer draw;
    if (noise == 0.0) return 0.0;
    draw = $dist_normal(seed, 0, 1000000);
    return sigma * draw / 1.0e6;
  endfunction

  // Differential kT/C as a voltage and as a charge: both sides sample their own noise
  function automatic real ktc(input real capacitance);
    return $sqrt(2.0 * BOLTZMANN * temperature / capacitance);
  endfunction

  function automatic real ktc_charge(input real capacitance);
    return $sqrt(2.0 * BOLTZMANN * temperature * capacitance);
  endfunction

  // ONE CLOCK PERIOD
  // At each rising edge the path that tracked samples, ph is latched as the select, and the
  // other path's CH joins X. Charge is conserved on X and on the virtual ground, which sits at
  // -y/a0, and the output settles towards the new state for the rest of the period.
  always @(posedge clk) begin : period
    real edge_time, instant, ch, cd, cd_left, beta_sum;
    real a11, a12, a21, a22, r1, r2, det, x_final, y_final, residue, charge;
    logic select;

    edge_time = $realtime * 1e-9;
    select = ph;
    #(t_gap * 1e9);

    // SAMPLING
    // track_a still holds the path that tracked in the period that just ended
    // the input switches are sized for a common mode of 0.2 V
    if (track_a !== 1'bx && ((inp + inn) / 2 < 0.1 || (inp + inn) / 2 > 0.3) && !range_warned) begin
      $warning("rxfe_model: input common mode %.3f V at %t is outside 0.1 to 0.3 V, where the model holds",
               (inp + inn) / 2, $realtime);
      range_warned = 1'b1;
    end
    if (track_a === 1'b1) begin
      instant = edge_time + t_sample_a - tau_a;
      held_a = input_at(instant) + offset_a + gauss(ktc(ch_a));
    end else if (track_a === 1'b0) begin
      instant = edge_time + t_sample_b - tau_b;
      held_b = input_at(instant) + offset_b + gauss(ktc(ch_b));
    end

    if (select !== 1'b0 && select !== 1'b1) begin
      phases_on = 1'b0;
      track_a = 1'bx;
    end else begin
      phases_on = 1'b1;
      track_a = select;

      // CHARGE SHARING AND HIGH-PASS
      // path B drives X in p1 with CD1 across CF; path A in p2 with CD2
      ch = select ? ch_b : ch_a;
      cd = select ? cd1 : cd2;
      cd_left = select ? cd1_left : cd2_left;
      // X:  (ch + ci + cx) x - ci g = ch v + ci (x' - g') + cx x'
      // G:  (ci + cf + cd + cg) g - ci x - (cf + cd) y = ci (g' - x') + cf (g' - y') + cg g' + cd cd_left
      // with g = -y / a0
      a11 = ch + ci + cx;
      a12 = ci / a0;
      r1 = ch * (select ? held_b : held_a) + ci * (x - g) + cx * x;
      beta_sum = ci + cf + cd + cg;
      a21 = -ci;
      a22 = -beta_sum / a0 - (cf + cd);
      r2 = ci * (g - x) + cf * (g - y) + cg * g + cd * cd_left;
      det = a11 * a22 - a12 * a21;
      x_final = (r1 * a22 - a12 * r2) / det;
      y_final = (a11 * r2 - a21 * r1) / det;

      // OTA SETTLING
      residue = tau_ota > 0 ? $exp(-(PERIOD - t_gap) / tau_ota) : 0.0;
      y = y_final + (y - y_final) * residue;
      x = x_final + (x - x_final) * residue;
      g = -y / a0;

      // KT/C NOISE
      // X's switch opens with CH in series with CI, so kT/C of the pair is a charge moved from CH
      // onto CI; the OTA takes it through CF and CD at once. The CD just reset opens with kT/CD.
      charge = gauss(ktc_charge(ch * ci / (ch + ci)));
      if (select) held_b = x - charge / ch;
      else held_a = x - charge / ch;
      x = x + charge / ci;
      y = y - charge / (cf + cd);
      g = -y / a0;
      if (select) cd2_left = gauss(ktc(cd2));
      else cd1_left = gauss(ktc(cd1));

      // differential output in phase with the input
      outp = vcmo - y / 2;
      outn = vcmo + y / 2;
    end
  end

endmodule
