// Real-number model of the loop's analog blocks, advanced in closed form from one edge to the next.
`timescale 1ps / 1fs

module nukspur_analog (
  output logic       ck_ref,
  output logic       ck_fb,
  output logic       early,
  output logic       vcmp,
  output logic       ck_cnt,
  output logic [4:0] cnt_low,
  input  logic [4:0] band,
  input  logic [3:0] mod,
  input  logic [6:0] dac,      // sign (1 sinks), magnitude
  input  logic [5:0] vpre,
  input  logic       preset,
  input  logic       cp_en,
  input  logic       cnt_en,
  input  logic [3:0] vfine
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real NEVER  = 1.0e3;  // s, the time of an event not pending

  // PARAMETERS
  // Plan values until the fit's parameter file overrides them through plusargs.
  real f_ref      = 100e6;
  real ref_delay  = 2e-9;      // first ck_ref rising edge
  real ref_switch = NEVER;     // ck_ref edges after this come ref_shift late
  real ref_shift  = 0.0;
  real ref_late [$];           // added to each ck_ref edge in turn, from ref_file; the last one holds
  real vdd        = 1.8;
  real f_band [32];            // oscillator at vint_ref with V_prop at V_cm, Hz
  real vint_ref   = 0.9;
  real vcm        = 0.9;
  real k_vi       = 60e6;      // Hz/V, at band k_band
  real k_vp       = 80e6;
  int  k_band     = 16;
  // The varactors take a share of each control through their gate-bias taps, which follow with their own lag.
  real slow_int   = 0.0;
  real slow_int_tau = 20e-9;
  real slow_prop  = 0.0;
  real slow_prop_tau = 20e-9;
  real i_i_up     = 40e-6;
  real i_i_dn     = 40e-6;
  real i_p_up     = 220e-6;
  real i_p_dn     = 220e-6;
  real q_i_off    = 0.0;       // C a PFD cycle beyond the currents' share, from switching
  real q_p_off    = 0.0;
  // Pump fits at PUMP_POINTS integral voltages, rising. Where they are given, each PFD cycle takes both pumps at the
  // cycle's V_int, linearly between the points and held beyond the ends.
  localparam int PUMP_POINTS = 3;
  bit  pump_table = 1'b0;
  real pump_vint [PUMP_POINTS];
  real i_i_up_at [PUMP_POINTS];
  real i_i_dn_at [PUMP_POINTS];
  real q_i_off_at [PUMP_POINTS];
  real i_p_up_at [PUMP_POINTS];
  real i_p_dn_at [PUMP_POINTS];
  real q_p_off_at [PUMP_POINTS];
  real c_i        = 3.3e-12;
  real r_p        = 20e3;
  real c_p        = 1.2e-12;
  real dac_lsb    = 63e-18;    // C a code, sourcing
  real dac_lsb_sink = 63e-18;  // C a code, sinking
  real dac_offset_sink = 0.0;  // C, a sinking code's charge at magnitude 0, against code 0
  real t_d        = 0.3e-9;    // DAC pulse after the ck_ref edge
  real dac_width  = 1e-9;
  real t_reset    = 150e-12;   // PFD reset delay
  real t_div      = 0.5e-9;    // tank crossing to ck_fb edge
  real div_late [32];          // added to t_div by the ratio of the period the edge begins
  real div_idle   = 0.0;       // added to t_div while cp_en holds the PFD, a lighter load, in reset
  real fb_high    = 0.9e-9;
  real preset_tau = 63e-9;     // 63 % of a preset step at tt
  real comp_offset = 0.0;
  real coupling   = 0.0;       // multiplies both kicks; 0 leaves the rail quiet
  real gamma_r [5];            // kick (rad) against tank phase: c0, a1, b1, a2, b2
  real gamma_f [5];
  real vint0      = 0.9;
  real vprop0     = 0.0;       // V_prop less V_cm at time zero
  real osc_phase  = 0.0;       // tank cycles at time zero
  real fcw        = 47.015625; // carrier of the recorded excess phase
  real record_from = 0.0;
  real dac_stage  = NEVER;     // DAC packets from this time on are counted, and with dac_off withheld
  bit  dac_off    = 1'b0;
  int  dac_packets = 0;        // with charge, from dac_stage on
  int  samples_per_cycle = 8;  // of the phase record

  // STATE
  // Tank phase in cycles, V_int, and V_prop less V_cm, with both as the varactors' taps follow them, all valid at
  // t_state.
  real t_state;
  real phase;
  real v_int;
  real x_prop;
  real lag_int;                // less vint_ref
  real lag_prop;
  real v_ladder;
  logic preset_state;
  int  band_state;

  real t_ref_next, t_ref_fall, t_fb_next, t_fb_fall, t_sample, t_packet, t_dac, t_cnt;
  real fb_target;              // tank cycles at the crossing that launches the next ck_fb edge
  logic fb_crossed;
  real t_up, t_dn;
  logic up_on, dn_on;
  logic [6:0] dac_held;
  real packet_int, packet_prop;   // charge of the pending PFD packet
  real t_ref_last, t_fb_last;
  int  ratio_now;
  int  cycle;
  int  failures;

  // PRESCALER
  // divcnt keeps its count while the gate is closed and runs on from it, so it is held as tank cycles
  // counted, two a count.
  logic counting;
  real  count_start;           // tank phase at the gate's opening
  real  counted;               // tank cycles counted before it
  int   turns;                 // of bit 4 so far

  int  phase_fd, pfd_fd;
  string path;

  // BLOCK LAWS
  function automatic real freq_band(int b);
    return f_band[b];
  endfunction

  // Varactor gain follows f^3 across the bank, since the tank's capacitance goes as 1/f^2.
  function automatic real gain_scale(int b);
    real r;
    r = f_band[b] / f_band[k_band];
    return r * r * r;
  endfunction

  function automatic real ladder(logic [5:0] code, logic [3:0] fine);
    return vdd / 4.0 + (real'(code) + real'(fine) / 16.0) * vdd / 128.0;
  endfunction

  function automatic real gamma(real terms [5], real cycles);
    real theta;
    theta = TWO_PI * (cycles - $floor(cycles));
    return terms[0] + terms[1] * $cos(theta) + terms[2] * $sin(theta)
         + terms[3] * $cos(2.0 * theta) + terms[4] * $sin(2.0 * theta);
  endfunction

  // CLOSED FORM
  // Between packets V_prop decays to V_cm with R_p C_p, and during the preset V_int settles to the ladder. Each
  // control is an end value plus a gap that decays at its rate, and its tap follows it with its own time constant.
  function automatic real int_end();
    return (preset_state ? v_ladder : v_int) - vint_ref;
  endfunction

  function automatic real int_gap();
    return preset_state ? v_int - v_ladder : 0.0;
  endfunction

  function automatic real int_rate();
    return 1.0 / preset_tau;
  endfunction

  function automatic real prop_rate();
    return 1.0 / (r_p * c_p);
  endfunction

  // (exp(-c t) - exp(-b t)) / (b - c) from both exponentials, and its limit where the two rates meet
  function automatic real exp_gap(real b, real c, real t, real e_b, real e_c);
    real d;
    d = b - c;
    if (d * t < 1e-9 && d * t > -1e-9) return t * e_b;
    return (e_c - e_b) / d;
  endfunction

  function automatic real tap_at(real tap, real value_end, real gap, real rate, real tau, real dt);
    real e_b;
    e_b = $exp(-dt / tau);
    return value_end + (tap - value_end) * e_b + gap / tau * exp_gap(1.0 / tau, rate, dt, e_b, $exp(-rate * dt));
  endfunction

  // One control's value and area over dt, with its share through the tap. The tap's area is the control's less
  // tau times the tap's move.
  function automatic void control_part(input real value_end, input real gap, input real rate, input real tap,
                                       input real share, input real tau, input real dt,
                                       output real value, output real area);
    real e_c, e_b, tap_value;
    e_c   = gap == 0.0 ? 1.0 : $exp(-rate * dt);
    value = value_end + gap * e_c;
    area  = value_end * dt + (gap == 0.0 ? 0.0 : gap * (1.0 - e_c) / rate);
    if (share == 0.0) return;
    e_b       = $exp(-dt / tau);
    tap_value = value_end + (tap - value_end) * e_b
              + (gap == 0.0 ? 0.0 : gap / tau * exp_gap(1.0 / tau, rate, dt, e_b, e_c));
    area      = area - share * tau * (tap_value - tap);
    value     = (1.0 - share) * value + share * tap_value;
  endfunction

  // Tank phase (cycles) and frequency at t
  function automatic void tank_at(input real t, output real cycles, output real hertz);
    real dt, int_value, int_area, prop_value, prop_area;
    dt = t - t_state;
    control_part(int_end(), int_gap(), int_rate(), lag_int, slow_int, slow_int_tau, dt, int_value, int_area);
    control_part(0.0, x_prop, prop_rate(), lag_prop, slow_prop, slow_prop_tau, dt, prop_value, prop_area);
    cycles = phase + freq_band(band_state) * dt + gain_scale(band_state) * (k_vi * int_area + k_vp * prop_area);
    hertz  = freq_band(band_state) + gain_scale(band_state) * (k_vi * int_value + k_vp * prop_value);
  endfunction

  function automatic real phase_at(real t);
    real cycles, hertz;
    tank_at(t, cycles, hertz);
    return cycles;
  endfunction

  function automatic real freq_at(real t);
    real cycles, hertz;
    tank_at(t, cycles, hertz);
    return hertz;
  endfunction

  function automatic void advance(real t);
    real dt;
    dt       = t - t_state;
    phase    = phase_at(t);
    if (slow_int != 0.0) lag_int = tap_at(lag_int, int_end(), int_gap(), int_rate(), slow_int_tau, dt);
    if (slow_prop != 0.0) lag_prop = tap_at(lag_prop, 0.0, x_prop, prop_rate(), slow_prop_tau, dt);
    x_prop   = x_prop * $exp(-dt / (r_p * c_p));
    if (preset_state) v_int = v_ladder + (v_int - v_ladder) * $exp(-dt / preset_tau);
    t_state  = t;
  endfunction

  // Time at which the tank reaches target cycles; the phase rises monotonically.
  function automatic real crossing(real target);
    real t, step, cycles, hertz;
    t = t_state + (target - phase) / freq_at(t_state);
    for (int i = 0; i < 20; i++) begin
      tank_at(t, cycles, hertz);
      step = (cycles - target) / hertz;
      t    = t - step;
      if (step < 1e-17 && step > -1e-17) break;
    end
    return t;
  endfunction

  // PACKETS
  // The pumps can't take either node past a rail. The rail check below still flags V_int there.
  function automatic real clamp(real value, real low, real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic void charge(real q_int, real q_prop);
    v_int  = clamp(v_int + q_int / c_i, 0.0, vdd);
    x_prop = clamp(x_prop + q_prop / c_p, -vcm, vdd - vcm);
  endfunction

  function automatic real dac_charge(logic [6:0] code);
    real q;
    q = real'(code[5:0]);
    return code[6] ? dac_offset_sink - q * dac_lsb_sink : q * dac_lsb;
  endfunction

  function automatic real ref_edge(int k);
    real t;
    t = ref_delay + real'(k) / f_ref;
    if (t > ref_switch) t = t + ref_shift;
    if (ref_late.size() > 0) t = t + ref_late[k < ref_late.size() ? k : ref_late.size() - 1];
    return t;
  endfunction

  // PARAMETER INPUT
  function automatic void read_real(string name, inout real value);
    real found;
    if ($value$plusargs({name, "=%f"}, found)) value = found;
  endfunction

  function automatic void read_table(string name, inout real terms [5]);
    for (int k = 0; k < 5; k++) read_real($sformatf("%s%0d", name, k), terms[k]);
  endfunction

  task automatic check(logic ok, string message);
    if (!ok) begin
      failures++;
      if (failures <= 10) $display("nukspur_analog: error: %s at %.3f ns", message, t_state * 1e9);
    end
  endtask

  // EVENTS
  task automatic wait_until(real t);
    real now;
    now = $realtime * 1e-12;
    if (t > now) #((t - now) * 1e12);
  endtask

  // The logic loads the next period's modulus at ck_fb's fall, before the crossing that launches the edge. cp_en is
  // read after every event, and the phase samples come every 1.25 ns, so an edge launched sooner than that after the
  // enable can keep the idle delay.
  task automatic schedule_fb();
    if (!fb_crossed)
      t_fb_next = crossing(fb_target) + t_div + ($isunknown(mod) ? 0.0 : div_late[16 + int'(mod)])
                + (cp_en ? 0.0 : div_idle);
  endtask

  function automatic real pump_value(real v, real values [PUMP_POINTS]);
    if (v <= pump_vint[0]) return values[0];
    for (int k = 1; k < PUMP_POINTS; k++)
      if (v <= pump_vint[k])
        return values[k - 1] + (values[k] - values[k - 1]) * (v - pump_vint[k - 1]) / (pump_vint[k] - pump_vint[k - 1]);
    return values[PUMP_POINTS - 1];
  endfunction

  task automatic pfd_both(real t);
    real t_end, q_i, q_p;
    if (pump_table) begin
      i_i_up  = pump_value(v_int, i_i_up_at);
      i_i_dn  = pump_value(v_int, i_i_dn_at);
      q_i_off = pump_value(v_int, q_i_off_at);
      i_p_up  = pump_value(v_int, i_p_up_at);
      i_p_dn  = pump_value(v_int, i_p_dn_at);
      q_p_off = pump_value(v_int, q_p_off_at);
    end
    t_end = t + t_reset;
    q_i   = i_i_up * (t_end - t_up) - i_i_dn * (t_end - t_dn) + q_i_off;
    q_p   = i_p_up * (t_end - t_up) - i_p_dn * (t_end - t_dn) + q_p_off;
    t_packet = t_end;
    packet_int = q_i;
    packet_prop = q_p;
    up_on = 1'b0;
    dn_on = 1'b0;
  endtask

  task automatic read_ref_file(string name);
    int  fd;
    real value;
    fd = $fopen(name, "r");
    if (fd == 0) begin
      $display("nukspur_analog: error: can't open ref_file %s", name);
      $finish;
    end
    while ($fscanf(fd, "%f", value) == 1) ref_late.push_back(value);
    $fclose(fd);
  endtask

  task automatic read_parameters();
    for (int b = 0; b < 32; b++) f_band[b] = 4.7e9 * (1.0 - 0.008 * (b - 16));
    for (int r = 0; r < 32; r++) div_late[r] = 0.0;
    for (int k = 0; k < 5; k++) begin
      gamma_r[k] = 0.0;
      gamma_f[k] = 0.0;
    end
    read_real("f_ref", f_ref);
    read_real("ref_delay", ref_delay);
    read_real("ref_switch", ref_switch);
    read_real("ref_shift", ref_shift);
    if ($value$plusargs("ref_file=%s", path)) read_ref_file(path);
    read_real("vdd", vdd);
    for (int b = 0; b < 32; b++) read_real($sformatf("f_band%0d", b), f_band[b]);
    read_real("vint_ref", vint_ref);
    read_real("vcm", vcm);
    read_real("k_vi", k_vi);
    read_real("k_vp", k_vp);
    read_real("slow_int", slow_int);
    read_real("slow_int_tau", slow_int_tau);
    read_real("slow_prop", slow_prop);
    read_real("slow_prop_tau", slow_prop_tau);
    void'($value$plusargs("k_band=%d", k_band));
    read_real("i_i_up", i_i_up);
    read_real("i_i_dn", i_i_dn);
    read_real("i_p_up", i_p_up);
    read_real("i_p_dn", i_p_dn);
    read_real("q_i_off", q_i_off);
    read_real("q_p_off", q_p_off);
    pump_table = $test$plusargs("pump_vint0=");
    for (int k = 0; k < PUMP_POINTS; k++) begin
      pump_vint[k]  = vint_ref + k;
      i_i_up_at[k]  = i_i_up;
      i_i_dn_at[k]  = i_i_dn;
      q_i_off_at[k] = q_i_off;
      i_p_up_at[k]  = i_p_up;
      i_p_dn_at[k]  = i_p_dn;
      q_p_off_at[k] = q_p_off;
      read_real($sformatf("pump_vint%0d", k), pump_vint[k]);
      read_real($sformatf("i_i_up_at%0d", k), i_i_up_at[k]);
      read_real($sformatf("i_i_dn_at%0d", k), i_i_dn_at[k]);
      read_real($sformatf("q_i_off_at%0d", k), q_i_off_at[k]);
      read_real($sformatf("i_p_up_at%0d", k), i_p_up_at[k]);
      read_real($sformatf("i_p_dn_at%0d", k), i_p_dn_at[k]);
      read_real($sformatf("q_p_off_at%0d", k), q_p_off_at[k]);
    end
    for (int k = 1; k < PUMP_POINTS; k++)
      if (pump_table && !(pump_vint[k] > pump_vint[k - 1])) begin
        $display("nukspur_analog: error: pump fit voltages not rising");
        $finish;
      end
    read_real("c_i", c_i);
    read_real("r_p", r_p);
    read_real("c_p", c_p);
    read_real("dac_lsb", dac_lsb);
    read_real("dac_lsb_sink", dac_lsb_sink);
    read_real("dac_offset_sink", dac_offset_sink);
    read_real("t_d", t_d);
    read_real("dac_width", dac_width);
    read_real("t_reset", t_reset);
    read_real("t_div", t_div);
    for (int r = 0; r < 32; r++) read_real($sformatf("div_late%0d", r), div_late[r]);
    read_real("div_idle", div_idle);
    read_real("fb_high", fb_high);
    read_real("preset_tau", preset_tau);
    read_real("comp_offset", comp_offset);
    read_real("coupling", coupling);
    read_table("gamma_r", gamma_r);
    read_table("gamma_f", gamma_f);
    read_real("vint0", vint0);
    read_real("vprop0", vprop0);
    read_real("osc_phase", osc_phase);
    read_real("fcw", fcw);
    read_real("record_from", record_from);
    void'($value$plusargs("samples_per_cycle=%d", samples_per_cycle));
    phase_fd = 0;
    pfd_fd   = 0;
    if ($value$plusargs("phase_file=%s", path)) phase_fd = $fopen(path, "w");
    if ($value$plusargs("pfd_file=%s", path)) begin
      pfd_fd = $fopen(path, "w");
      $fdisplay(pfd_fd, "cycle t_ref_s t_fb_s err_s ratio v_int v_prop_less_vcm cp_en band");
    end
  endtask

  // MAIN LOOP
  // One process owns the state and takes the earliest pending event each time: ck_ref and ck_fb edges, the
  // PFD's packet, the DAC's packet, the divcnt edge and the phase samples.
  initial begin : loop
    real t_next;
    int  which;
    int  repeats;

    ck_ref = 1'b0;
    ck_fb  = 1'b0;
    early  = 1'b0;
    vcmp   = 1'b0;
    ck_cnt = 1'b0;
    cnt_low = '0;
    read_parameters();
    t_state      = 0.0;
    phase        = osc_phase;
    v_int        = vint0;
    x_prop       = vprop0;
    lag_int      = vint0 - vint_ref;
    lag_prop     = vprop0;
    preset_state = 1'b0;
    v_ladder     = vint0;
    band_state   = 16;
    failures     = 0;
    cycle        = 0;
    t_ref_next   = ref_edge(0);
    t_ref_fall   = NEVER;
    t_fb_fall    = NEVER;
    t_packet     = NEVER;
    t_dac        = NEVER;
    t_cnt        = NEVER;
    t_sample     = t_ref_next;
    up_on        = 1'b0;
    dn_on        = 1'b0;
    dac_held     = '0;
    t_ref_last   = 0.0;
    t_fb_last    = -NEVER;
    ratio_now    = 23;
    counting     = 1'b0;
    counted      = 0.0;
    turns        = 0;
    repeats      = 0;
    fb_target    = 2.0 * 23.0;
    fb_crossed   = 1'b0;
    schedule_fb();

    forever begin
      // EARLIEST EVENT
      t_next = t_ref_next;
      which  = 0;
      if (t_ref_fall < t_next) begin t_next = t_ref_fall; which = 1; end
      if (t_fb_next < t_next)  begin t_next = t_fb_next;  which = 2; end
      if (t_fb_fall < t_next)  begin t_next = t_fb_fall;  which = 3; end
      if (t_packet < t_next)   begin t_next = t_packet;   which = 4; end
      if (t_dac < t_next)      begin t_next = t_dac;      which = 5; end
      if (t_cnt < t_next)      begin t_next = t_cnt;      which = 6; end
      if (t_sample < t_next)   begin t_next = t_sample;   which = 7; end

      // An event that does not move time on more than a thousand times over is a model fault.
      repeats = t_next > t_state ? 0 : repeats + 1;
      if (repeats > 1000) begin
        failures++;
        $display("nukspur_analog: error: events stopped advancing at %.3f ns", t_state * 1e9);
        $finish;
      end

      // The tank crossing that launches ck_fb may fall before a later packet: its edge is then fixed.
      if (!fb_crossed && phase_at(t_next) >= fb_target) fb_crossed = 1'b1;

      wait_until(t_next);
      advance(t_next);

      case (which)
        0: begin  // ck_ref rises
          ck_ref = 1'b1;
          phase  = phase + coupling * gamma(gamma_r, phase) / TWO_PI;
          vcmp   = v_int + comp_offset > ladder(vpre, vfine);
          early  = t_next - t_fb_last < 0.5 / f_ref;  // ck_fb rose within the half period before
          t_ref_last = t_next;
          if (cp_en) begin
            up_on = 1'b1;
            t_up  = t_next;
            if (dn_on) pfd_both(t_next);
          end
          t_dac      = t_next + t_d + dac_width / 2.0;
          t_ref_fall = t_next + 0.5 / f_ref;
          cycle++;
          t_ref_next = ref_edge(cycle);
          check(!$isunknown({band, vpre, preset, cp_en, cnt_en, vfine, dac}), "unknown input");
          check(v_int > 0.0 && v_int < vdd, "V_int outside the rails");
        end
        1: begin  // ck_ref falls; cp_prop latches the DAC code here
          ck_ref   = 1'b0;
          phase    = phase + coupling * gamma(gamma_f, phase) / TWO_PI;
          dac_held = dac;
          t_ref_fall = NEVER;
        end
        2: begin  // ck_fb rises; the chain takes the ratio of the period after this one
          ck_fb = 1'b1;
          if (pfd_fd != 0 && t_ref_last > 0.0) begin
            // paired with the nearer ck_ref edge
            if (t_next - t_ref_last < 0.5 / f_ref)
              $fdisplay(pfd_fd, "%0d %.15e %.15e %.6e %0d %.9f %.9f %0d %0d", cycle, t_ref_last, t_next,
                        t_next - t_ref_last, ratio_now, v_int, x_prop, cp_en, band_state);
            else
              $fdisplay(pfd_fd, "%0d %.15e %.15e %.6e %0d %.9f %.9f %0d %0d", cycle + 1, t_ref_next, t_next,
                        t_next - t_ref_next, ratio_now, v_int, x_prop, cp_en, band_state);
          end
          if (cp_en) begin
            dn_on = 1'b1;
            t_dn  = t_next;
            if (up_on) pfd_both(t_next);
          end
          check(!$isunknown(mod), "unknown modulus");
          ratio_now  = 16 + int'(mod);
          // Before the first falling ck_fb edge after reset the chain may hold any ratio, so the closed loop alone
          // is checked.
          check(!cp_en || (ratio_now >= 20 && ratio_now <= 28), $sformatf("ratio %0d outside 20 to 28", ratio_now));
          fb_target  = fb_target + 2.0 * real'(ratio_now);
          fb_crossed = 1'b0;
          t_fb_last  = t_next;
          t_fb_fall  = t_next + fb_high;
        end
        3: begin
          ck_fb     = 1'b0;
          t_fb_fall = NEVER;
        end
        4: begin  // PFD packet
          charge(packet_int, packet_prop);
          t_packet   = NEVER;
        end
        5: begin  // DAC packet, at the centre of its pulse
          if (t_next >= dac_stage && dac_held[5:0] != '0) dac_packets++;
          charge(0.0, dac_off && t_next >= dac_stage ? 0.0 : dac_charge(dac_held));
          t_dac = NEVER;
        end
        6: begin  // divcnt's bit 4 turns every 16 counts
          turns++;
          ck_cnt = 1'(turns % 2);
          t_cnt  = NEVER;
        end
        7: begin  // phase record, samples_per_cycle samples a reference cycle
          if (phase_fd != 0 && t_next >= record_from)
            $fdisplay(phase_fd, "%.15e %.12e", t_next, TWO_PI * (phase - fcw * f_ref * t_next));
          t_sample = t_next + 1.0 / (real'(samples_per_cycle) * f_ref);
        end
        default: ;
      endcase

      // INPUTS FROM THE LOGIC
      // The logic changes them on the clock edges that this process makes. They are read 1 fs later, once its
      // flops have updated, and take effect from the edge.
      #0.001;
      if (int'(band) != band_state) band_state = int'(band);
      if (!cp_en) begin  // en holds the PFD in reset
        up_on = 1'b0;
        dn_on = 1'b0;
      end
      if (preset != preset_state || (preset && ladder(vpre, 4'd0) != v_ladder)) begin
        preset_state = preset;
        v_ladder     = ladder(vpre, 4'd0);
      end
      if (cnt_en && !counting) begin
        counting    = 1'b1;
        count_start = phase;
      end else if (!cnt_en && counting) begin
        counting = 1'b0;
        counted  = counted + phase - count_start;
        t_cnt    = NEVER;
        cnt_low  = 5'(int'($floor(counted / 2.0)) % 32);
        turns    = int'($floor(counted / 32.0));
        ck_cnt   = 1'(turns % 2);
      end
      if (counting) t_cnt = crossing(count_start + 32.0 * real'(turns + 1) - counted);
      schedule_fb();
    end
  end

  final begin
    if (phase_fd != 0) $fclose(phase_fd);
    if (pfd_fd != 0) $fclose(pfd_fd);
  end

endmodule
