`timescale 1ns/1fs
// pll_model: the single behavioural model of bioclockring's loop: PFD, both pumps, filter, ring and
// divider in real numbers, event driven (an event is an input change, a PFD reset, an fb edge, or a
// tick of at most DT_MAX so that the ring's gain is re-linearised often). Between events every current
// is constant, so each state moves by its closed form and the ring's phase is their exact integral.
//
// Parameters come from the model parameter file (+params=PATH): corner, f_ref, c1, c2, t_reset,
// kvp_ratio, v_preset, tau_preset, ring B VCTRL F (per band, ascending vctrl), reff VCTRL OHM,
// iunit VCTRL UP_A DN_A, window LO HI, and optionally vdd. A missing, repeated, unknown or garbled item
// stops the run ($fatal). Optional plusargs: +vctrl0=V (default 0, C1 discharged), +vprop0=V (default 0),
// +fb_first_ns=T (the divider starts running with its first fb rising edge at T, as if released
// earlier; default: the divider waits for div_rst_n).
//
// Sign conventions (spice/pll.spice): frequency falls as vctrl rises (K_V < 0); the PFD's up (ref leads)
// drives both pumps' sink, so vctrl and vbp fall and the ring speeds up.
module pll_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic [5:0] icode,
  input  logic [5:0] pcode,
  input  logic [3:0] m,
  input  logic       preset_n,
  input  logic       pfd_en,
  input  logic       div_rst_n,
  output logic       fb
);
  localparam int  NMAX   = 64;      // points a table
  localparam real DT_MAX = 2.0;     // ns between re-linearisations of the ring
  localparam real EPS_PHI = 1e-5;   // ring cycles: an fb edge due within this is due now (~10 fs)

  // ---------------- parameters (SI units) ----------------
  string corner;
  real   f_ref, c1, c2, t_reset, kvp_ratio, v_preset, tau_preset, win_lo, win_hi, vdd;
  int    ring_n [0:7];
  real   ring_v   [0:7][0:NMAX-1];
  real   ring_lnf [0:7][0:NMAX-1];
  int    reff_n, iu_n;
  real   reff_v [0:NMAX-1], reff_r [0:NMAX-1];
  real   iu_v [0:NMAX-1], iu_up [0:NMAX-1], iu_dn [0:NMAX-1];

  // ---------------- state ----------------
  real   vctrl;        // V, on C1
  real   v_prop;       // V, deviation of vbp made by the proportional pump (R_eff || C2)
  real   ring_frac;    // ring phase modulo one cycle
  real   phi;          // ring cycles since the last fb rising edge (divider running)
  int    n_div;        // N = 2 M latched at the last fb rising edge or release
  logic  div_run;
  logic  up, dn;       // PFD outputs
  real   t_rst;        // ns, end of the pending PFD reset; < 0: none
  real   t_state;      // ns, the time the state refers to

  // ---------------- observables for benches ----------------
  real   f_ring;             // Hz, ring output frequency (at d2s.clk) at the last event
  real   t_fb_rise_last;     // ns
  real   t_ref_rise_last;    // ns
  int    n_fb_rise;
  int    n_assert_fail;
  int    n_outside_window;   // events with vctrl outside the window (divider running); counted, not failed

  // input values as last handled
  logic  s_ref, s_preset_n, s_pfd_en, s_div_rst_n;
  logic [2:0] s_band;
  logic [5:0] s_icode, s_pcode;
  logic [3:0] s_m;

  // ================= assertions =================
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      n_assert_fail++;
      $display("MODEL ASSERTION FAILED at %0.6f ns: %s", $realtime, what);
    end
  endtask

  // ================= parameter file =================
  function automatic string strip_comment(input string s);
    for (int i = 0; i < s.len(); i++)
      if (s[i] == "#" || s[i] == 8'd10 || s[i] == 8'd13) begin
        if (i == 0) return "";
        return s.substr(0, i - 1);
      end
    return s;
  endfunction

  // whitespace-separated fields of a line (each item's line must have exactly its count)
  function automatic int ntok(input string s);
    int n; bit in_tok;
    n = 0; in_tok = 0;
    for (int i = 0; i < s.len(); i++) begin
      if (s[i] == " " || s[i] == 8'd9) in_tok = 0;
      else if (!in_tok) begin in_tok = 1; n++; end
    end
    return n;
  endfunction

  // the idx-th field of a line (0 = the item's name)
  function automatic string tok_at(input string s, input int idx);
    int n, start; bit in_tok;
    n = -1; in_tok = 0; start = 0;
    for (int i = 0; i <= s.len(); i++) begin
      if (i == s.len() || s[i] == " " || s[i] == 8'd9) begin
        if (in_tok && n == idx) return s.substr(start, i - 1);
        in_tok = 0;
      end else if (!in_tok) begin
        in_tok = 1; n++; start = i;
      end
    end
    return "";
  endfunction

  // a number as written in the file: [sign] digits [. digits] [e|E [sign] digits], at least one digit
  function automatic bit num_ok(input string t);
    int i, digits, exp_digits; bit in_exp, dot;
    i = 0; digits = 0; exp_digits = 0; in_exp = 0; dot = 0;
    if (t.len() == 0) return 0;
    if (t[0] == "+" || t[0] == "-") i = 1;
    for (; i < t.len(); i++) begin
      if (t[i] >= "0" && t[i] <= "9") begin
        if (in_exp) exp_digits++; else digits++;
      end else if (t[i] == "." && !dot && !in_exp) dot = 1;
      else if ((t[i] == "e" || t[i] == "E") && !in_exp && digits > 0) begin
        in_exp = 1;
        if (i + 1 < t.len() && (t[i + 1] == "+" || t[i + 1] == "-")) i++;
      end else return 0;
    end
    return digits > 0 && (!in_exp || exp_digits > 0);
  endfunction

  function automatic bit nums_ok(input string s, input int first, input int last);
    for (int k = first; k <= last; k++) if (!num_ok(tok_at(s, k))) return 0;
    return 1;
  endfunction

  task automatic read_params(input string path);
    int fd, n, lineno, b;
    string line, key;
    real x, y, z;
    bit seen_f_ref, seen_c1, seen_c2, seen_t_reset, seen_kvp, seen_vp, seen_taup, seen_win, seen_corner;
    bit seen_vdd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
    for (int i = 0; i < 8; i++) ring_n[i] = 0;
    reff_n = 0; iu_n = 0; vdd = 1.2; lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      line = strip_comment(line);
      key = "";
      n = $sscanf(line, "%s", key);
      if (n < 1 || key == "") continue;
      if (key == "corner") begin
        n = (ntok(line) == 2) ? $sscanf(line, "%s %s", key, corner) : 0;
        if (n != 2) $fatal(1, "model: %s:%0d: garbled corner line", path, lineno);
        if (seen_corner) $fatal(1, "model: %s:%0d: corner repeated", path, lineno);
        seen_corner = 1;
      end else if (key == "ring") begin
        n = (ntok(line) == 4 && nums_ok(line, 1, 3)) ? $sscanf(line, "%s %d %f %f", key, b, x, y) : 0;
        if (n != 4) $fatal(1, "model: %s:%0d: garbled ring line (ring BAND VCTRL F)", path, lineno);
        if (b < 0 || b > 7) $fatal(1, "model: %s:%0d: band %0d outside 0..7", path, lineno, b);
        if (!(x > 0.0 && x < 2.0)) $fatal(1, "model: %s:%0d: ring vctrl %g V out of range", path, lineno, x);
        if (!(y > 1e6 && y < 1e11)) $fatal(1, "model: %s:%0d: ring frequency %g Hz out of range", path, lineno, y);
        if (ring_n[b] >= NMAX) $fatal(1, "model: %s:%0d: too many ring points", path, lineno);
        if (ring_n[b] > 0 && !(x > ring_v[b][ring_n[b] - 1]))
          $fatal(1, "model: %s:%0d: ring points of band %0d not ascending in vctrl", path, lineno, b);
        ring_v[b][ring_n[b]] = x;
        ring_lnf[b][ring_n[b]] = $ln(y);
        ring_n[b]++;
      end else if (key == "reff") begin
        n = (ntok(line) == 3 && nums_ok(line, 1, 2)) ? $sscanf(line, "%s %f %f", key, x, y) : 0;
        if (n != 3) $fatal(1, "model: %s:%0d: garbled reff line (reff VCTRL OHM)", path, lineno);
        if (!(y > 10.0 && y < 1e6)) $fatal(1, "model: %s:%0d: reff %g Ohm out of range", path, lineno, y);
        if (reff_n > 0 && !(x > reff_v[reff_n - 1])) $fatal(1, "model: %s:%0d: reff not ascending", path, lineno);
        if (reff_n >= NMAX) $fatal(1, "model: %s:%0d: too many reff points", path, lineno);
        reff_v[reff_n] = x; reff_r[reff_n] = y; reff_n++;
      end else if (key == "iunit") begin
        n = (ntok(line) == 4 && nums_ok(line, 1, 3)) ? $sscanf(line, "%s %f %f %f", key, x, y, z) : 0;
        if (n != 4) $fatal(1, "model: %s:%0d: garbled iunit line (iunit VCTRL UP_A DN_A)", path, lineno);
        if (!(y >= 0.0 && y < 1e-3 && z >= 0.0 && z < 1e-3))
          $fatal(1, "model: %s:%0d: iunit currents out of range", path, lineno);
        if (iu_n > 0 && !(x > iu_v[iu_n - 1])) $fatal(1, "model: %s:%0d: iunit not ascending", path, lineno);
        if (iu_n >= NMAX) $fatal(1, "model: %s:%0d: too many iunit points", path, lineno);
        iu_v[iu_n] = x; iu_up[iu_n] = y; iu_dn[iu_n] = z; iu_n++;
      end else if (key == "window") begin
        n = (ntok(line) == 3 && nums_ok(line, 1, 2)) ? $sscanf(line, "%s %f %f", key, x, y) : 0;
        if (n != 3 || !(x < y)) $fatal(1, "model: %s:%0d: garbled window line (window LO HI)", path, lineno);
        if (seen_win) $fatal(1, "model: %s:%0d: window repeated", path, lineno);
        win_lo = x; win_hi = y; seen_win = 1;
      end else begin
        n = (ntok(line) == 2 && nums_ok(line, 1, 1)) ? $sscanf(line, "%s %f", key, x) : 0;
        if (n != 2) $fatal(1, "model: %s:%0d: garbled line for '%s'", path, lineno, key);
        if (key == "f_ref") begin
          if (seen_f_ref || !(x > 1e6 && x < 1e9)) $fatal(1, "model: %s:%0d: bad f_ref", path, lineno);
          f_ref = x; seen_f_ref = 1;
        end else if (key == "c1") begin
          if (seen_c1 || !(x > 1e-13 && x < 1e-8)) $fatal(1, "model: %s:%0d: bad c1", path, lineno);
          c1 = x; seen_c1 = 1;
        end else if (key == "c2") begin
          if (seen_c2 || !(x > 1e-15 && x < 1e-9)) $fatal(1, "model: %s:%0d: bad c2", path, lineno);
          c2 = x; seen_c2 = 1;
        end else if (key == "t_reset") begin
          if (seen_t_reset || !(x > 0.0 && x < 5e-9)) $fatal(1, "model: %s:%0d: bad t_reset", path, lineno);
          t_reset = x; seen_t_reset = 1;
        end else if (key == "kvp_ratio") begin
          if (seen_kvp || !(x >= 0.0 && x < 5.0)) $fatal(1, "model: %s:%0d: bad kvp_ratio", path, lineno);
          kvp_ratio = x; seen_kvp = 1;
        end else if (key == "v_preset") begin
          if (seen_vp || !(x > 0.0 && x < 2.0)) $fatal(1, "model: %s:%0d: bad v_preset", path, lineno);
          v_preset = x; seen_vp = 1;
        end else if (key == "tau_preset") begin
          if (seen_taup || !(x > 1e-10 && x < 1e-4)) $fatal(1, "model: %s:%0d: bad tau_preset", path, lineno);
          tau_preset = x; seen_taup = 1;
        end else if (key == "vdd") begin
          if (seen_vdd || !(x > 0.5 && x < 2.0)) $fatal(1, "model: %s:%0d: bad vdd", path, lineno);
          vdd = x; seen_vdd = 1;
        end else begin
          $fatal(1, "model: %s:%0d: unknown item '%s'", path, lineno, key);
        end
      end
    end
    $fclose(fd);
    if (!(seen_corner && seen_f_ref && seen_c1 && seen_c2 && seen_t_reset && seen_kvp && seen_vp && seen_taup
          && seen_win))
      $fatal(1, "model: %s: an item is missing (corner f_ref c1 c2 t_reset kvp_ratio v_preset tau_preset window)",
             path);
    // a band may be left out of the file (a bench that characterises only the band it runs); a band that
    // is given needs two points, and a band left out stops the run when it is selected (ring_f)
    for (int i = 0; i < 8; i++)
      if (ring_n[i] == 1) $fatal(1, "model: %s: band %0d has 1 ring point (at least 2)", path, i);
    if (ring_n[0] + ring_n[1] + ring_n[2] + ring_n[3] + ring_n[4] + ring_n[5] + ring_n[6] + ring_n[7] == 0)
      $fatal(1, "model: %s: no ring line", path);
    if (reff_n < 1) $fatal(1, "model: %s: no reff line", path);
    if (iu_n < 1) $fatal(1, "model: %s: no iunit line", path);
  endtask

  // ================= tables =================
  // Ring: ln F is interpolated linearly in vctrl between the table's points, and extrapolated along the
  // end segments (F then stays positive):  ln F(v) = ln F_i + (v - v_i) (ln F_i+1 - ln F_i) / (v_i+1 - v_i)
  function automatic int seg(input int b, input real v);
    int i;
    i = 0;
    while (i < ring_n[b] - 2 && v > ring_v[b][i + 1]) i++;
    return i;
  endfunction

  function automatic real ring_f(input int b, input real v);
    int i; real s;
    if (ring_n[b] < 2) $fatal(1, "model: band %0d is selected but the parameter file gives no table for it", b);
    i = seg(b, v);
    s = (ring_lnf[b][i + 1] - ring_lnf[b][i]) / (ring_v[b][i + 1] - ring_v[b][i]);
    return $exp(ring_lnf[b][i] + (v - ring_v[b][i]) * s);
  endfunction

  // K_V = dF/dvctrl = F d(ln F)/dvctrl on the segment
  function automatic real ring_kv(input int b, input real v);
    int i; real s;
    i = seg(b, v);
    s = (ring_lnf[b][i + 1] - ring_lnf[b][i]) / (ring_v[b][i + 1] - ring_v[b][i]);
    return ring_f(b, v) * s;
  endfunction

  // Piecewise-linear interpolation, held constant beyond the table's ends.
  // tab 0: R_eff(vctrl); 1: pump unit current sourcing (UP_A); 2: sinking (DN_A)
  function automatic real tab_x(input int tab, input int i);
    return (tab == 0) ? reff_v[i] : iu_v[i];
  endfunction
  function automatic real tab_y(input int tab, input int i);
    if (tab == 0) return reff_r[i];
    if (tab == 1) return iu_up[i];
    return iu_dn[i];
  endfunction
  function automatic real interp(input int tab, input real x);
    int n;
    n = (tab == 0) ? reff_n : iu_n;
    if (n == 1 || x <= tab_x(tab, 0)) return tab_y(tab, 0);
    if (x >= tab_x(tab, n - 1)) return tab_y(tab, n - 1);
    for (int i = 0; i < n - 1; i++)
      if (x <= tab_x(tab, i + 1))
        return tab_y(tab, i) + (x - tab_x(tab, i)) * (tab_y(tab, i + 1) - tab_y(tab, i)) /
               (tab_x(tab, i + 1) - tab_x(tab, i));
    return tab_y(tab, n - 1);
  endfunction

  function automatic int band_now();
    return $isunknown(band) ? 4 : int'(band);
  endfunction

  // ================= one interval between events =================
  // Pump currents, constant over the interval (A, into the node):
  //   i_int  = icode (dn ? I_up(vctrl) : 0) - icode (up ? I_dn(vctrl) : 0)      into C1
  //   i_prop = pcode (dn ? I_up(vctrl) : 0) - pcode (up ? I_dn(vctrl) : 0)      into R_eff || C2
  real k_i_int, k_i_prop, k_r, k_f0, k_kv, k_kvp, k_v0, k_vp0;
  bit  k_preset;

  task automatic interval_constants();
    real iu_src, iu_snk;
    int  ic, pc;
    iu_src = interp(1, vctrl);
    iu_snk = interp(2, vctrl);
    ic = $isunknown(icode) ? 0 : int'(icode);
    pc = $isunknown(pcode) ? 0 : int'(pcode);
    k_i_int  = ic * ((dn ? iu_src : 0.0) - (up ? iu_snk : 0.0));
    k_i_prop = pc * ((dn ? iu_src : 0.0) - (up ? iu_snk : 0.0));
    k_r      = interp(0, vctrl);
    k_f0     = ring_f(band_now(), vctrl);
    k_kv     = ring_kv(band_now(), vctrl);
    k_kvp    = kvp_ratio * k_kv;       // K_VP = dF/dVbp at fixed vbn
    k_v0     = vctrl;
    k_vp0    = v_prop;
    k_preset = (preset_n === 1'b0);
  endtask

  // vctrl(t):  preset:  C1 dv/dt = i_int + C1 (v_preset - v) / tau_preset
  //                     v = v_inf + (v0 - v_inf) e^(-t/tau_preset),  v_inf = v_preset + i_int tau_preset / C1
  //            free:    v = v0 + i_int t / C1
  function automatic real vctrl_at(input real t);
    real vinf;
    if (k_preset) begin
      vinf = v_preset + k_i_int * tau_preset / c1;
      return vinf + (k_v0 - vinf) * $exp(-t / tau_preset);
    end
    return k_v0 + k_i_int * t / c1;
  endfunction

  // integral of (vctrl - v0) over [0, t]
  function automatic real vctrl_area(input real t);
    real vinf;
    if (k_preset) begin
      vinf = v_preset + k_i_int * tau_preset / c1;
      return (vinf - k_v0) * (t - tau_preset * (1.0 - $exp(-t / tau_preset)));
    end
    return 0.5 * k_i_int * t * t / c1;
  endfunction

  // v_prop(t):  C2 dv/dt = i_prop - v / R_eff
  //             v = v_inf + (v0 - v_inf) e^(-t/tau2),  v_inf = i_prop R_eff,  tau2 = R_eff C2
  function automatic real vprop_at(input real t);
    real vinf, tau2;
    vinf = k_i_prop * k_r; tau2 = k_r * c2;
    return vinf + (k_vp0 - vinf) * $exp(-t / tau2);
  endfunction

  function automatic real vprop_area(input real t);
    real vinf, tau2;
    vinf = k_i_prop * k_r; tau2 = k_r * c2;
    return vinf * t + (k_vp0 - vinf) * tau2 * (1.0 - $exp(-t / tau2));
  endfunction

  // Ring frequency, linearised at the interval's start:
  //   f(t) = F(v0) + K_V (vctrl(t) - v0) + K_VP v_prop(t)
  function automatic real freq_at(input real t);
    return k_f0 + k_kv * (vctrl_at(t) - k_v0) + k_kvp * vprop_at(t);
  endfunction

  // Ring phase gained over [0, t], in cycles: the exact integral of f(t)
  //   Phi(t) = F(v0) t + K_V integral(vctrl - v0) + K_VP integral(v_prop)
  function automatic real phase_gain(input real t);
    return k_f0 * t + k_kv * vctrl_area(t) + k_kvp * vprop_area(t);
  endfunction

  // Time (s) for the ring to gain `cycles` from the interval's start, looked for inside the interval
  // [0, t_max]: Newton on Phi(t) = cycles, kept inside its bracket by bisection. t_max + 1 s when the ring
  // gains fewer cycles in the interval (the edge falls in a later one, linearised afresh there), -1 when
  // the frequency is not positive at the interval's ends. (The linear form holds only until the next
  // event: extrapolated past it, a pump pulse's current would drive f below zero.)
  function automatic real time_to_gain(input real cycles, input real t_max);
    real lo, hi, t, g;
    if (freq_at(0.0) <= 0.0 || freq_at(t_max) <= 0.0) return -1.0;
    if (phase_gain(t_max) < cycles) return t_max + 1.0;
    lo = 0.0; hi = t_max;
    t = cycles / k_f0;
    if (!(t > lo && t < hi)) t = 0.5 * (lo + hi);
    for (int it = 0; it < 100; it++) begin
      g = phase_gain(t) - cycles;
      if (g < 0.0 ? -g < 1e-12 : g < 1e-12) return t;
      if (g < 0.0) lo = t; else hi = t;
      t = t - g / freq_at(t);
      if (!(t > lo && t < hi)) t = 0.5 * (lo + hi);
    end
    return t;
  endfunction

  // Move the state from t_state to `now` (ns) along the closed forms.
  task automatic advance(input real now);
    real dt, dphi, v_end, f_end;
    dt = (now - t_state) * 1e-9;
    if (dt <= 0.0) return;
    dphi   = phase_gain(dt);
    v_end  = vctrl_at(dt);
    f_end  = freq_at(dt);
    check(f_end > 0.0 && k_f0 > 0.0, "ring frequency positive");
    vctrl  = v_end;
    v_prop = vprop_at(dt);
    ring_frac = ring_frac + dphi;
    ring_frac = ring_frac - $floor(ring_frac);
    if (div_run) begin
      phi = phi + dphi;
      check(phi < (fb ? n_div / 2.0 : 1.0 * n_div) + 1e-3, "no fb edge lost");
    end
    t_state = now;
    check(vctrl >= 0.0 && vctrl <= vdd, $sformatf("vctrl %g V inside 0..vdd", vctrl));
    if (div_run && (vctrl < win_lo || vctrl > win_hi)) n_outside_window++;
  endtask

  // ================= events =================
  task automatic pfd_edge_ref(input real now);
    t_ref_rise_last = now;
    if (pfd_en !== 1'b1 || t_rst >= 0.0) return;
    up = 1'b1;
    if (dn) t_rst = now + t_reset * 1e9;     // both high: reset after the PFD's reset delay
  endtask

  task automatic pfd_edge_fb(input real now);
    if (pfd_en !== 1'b1 || t_rst >= 0.0) return;
    dn = 1'b1;
    if (up) t_rst = now + t_reset * 1e9;
  endtask

  task automatic handle_own_events(input real now);
    if (t_rst >= 0.0 && now >= t_rst - 1e-6) begin
      up = 1'b0; dn = 1'b0; t_rst = -1.0;
    end
    if (div_run) begin
      if (!fb && phi >= n_div - EPS_PHI) begin
        // fb rising edge: the counter reloads with the M now at its input
        fb = 1'b1;
        phi = 0.0;
        check(!$isunknown(m) && m >= 6 && m <= 10, "m known and 6..10 at the counter's reload");
        if (!$isunknown(m)) n_div = 2 * int'(m);
        t_fb_rise_last = now;
        n_fb_rise++;
        pfd_edge_fb(now);
      end else if (fb && phi >= n_div / 2.0 - EPS_PHI) begin
        fb = 1'b0;
        phi = n_div / 2.0;
      end
    end
  endtask

  task automatic handle_inputs(input real now);
    if (pfd_en !== s_pfd_en) begin
      s_pfd_en = pfd_en;
      if (pfd_en !== 1'b1) begin up = 1'b0; dn = 1'b0; t_rst = -1.0; end
    end
    if (div_rst_n !== s_div_rst_n) begin
      s_div_rst_n = div_rst_n;
      if (div_rst_n === 1'b1) begin
        // release: the first fb edge follows the ring's first clock edge
        check(!$isunknown(m) && m >= 6 && m <= 10, "m known and 6..10 at the divider's release");
        n_div   = $isunknown(m) ? 20 : 2 * int'(m);
        phi     = n_div - (1.0 - ring_frac);
        div_run = 1'b1;
        fb      = 1'b0;
      end else begin
        div_run = 1'b0;
        fb      = 1'b0;
      end
    end
    if (ref_clk !== s_ref) begin
      if (s_ref === 1'b0 && ref_clk === 1'b1) pfd_edge_ref(now);
      s_ref = ref_clk;
    end
    s_band = band; s_icode = icode; s_pcode = pcode; s_m = m; s_preset_n = preset_n;
    if (pfd_en === 1'b1 || div_rst_n === 1'b1)
      check(!$isunknown(band) && !$isunknown(icode) && !$isunknown(pcode) && !$isunknown(m) &&
            !$isunknown(preset_n), "band, codes, m and preset_n known while the PFD or divider runs");
  endtask

  function automatic bit inputs_moved();
    return (ref_clk !== s_ref) || (band !== s_band) || (icode !== s_icode) || (pcode !== s_pcode) ||
           (m !== s_m) || (preset_n !== s_preset_n) || (pfd_en !== s_pfd_en) || (div_rst_n !== s_div_rst_n);
  endfunction

  // ================= the engine =================
  initial begin : engine
    string path;
    real now, t_next, dt_fb, fb_first;
    bit  have_fb_first;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=PATH");
    read_params(path);
    vctrl = 0.0; v_prop = 0.0;
    if ($value$plusargs("vctrl0=%f", vctrl)) ;
    if ($value$plusargs("vprop0=%f", v_prop)) ;
    have_fb_first = $value$plusargs("fb_first_ns=%f", fb_first);
    ring_frac = 0.0; phi = 0.0; n_div = 20; div_run = 1'b0; fb = 1'b0;
    up = 1'b0; dn = 1'b0; t_rst = -1.0; t_state = 0.0;
    n_fb_rise = 0; n_assert_fail = 0; n_outside_window = 0;
    t_fb_rise_last = -1.0; t_ref_rise_last = -1.0;
    s_ref = ref_clk; s_band = band; s_icode = icode; s_pcode = pcode; s_m = m;
    s_preset_n = preset_n; s_pfd_en = pfd_en; s_div_rst_n = div_rst_n;
    #0;
    if (have_fb_first) begin
      // the divider already running, its first rising edge at fb_first_ns with the ring free-running
      interval_constants();
      n_div   = $isunknown(m) ? 20 : 2 * int'(m);
      s_div_rst_n = 1'b1;
      div_run = 1'b1;
      phi     = n_div - k_f0 * fb_first * 1e-9;   // may be negative: the first edge comes later than N cycles
    end
    forever begin
      now = $realtime;
      advance(now);
      handle_own_events(now);
      handle_inputs(now);
      interval_constants();
      f_ring = k_f0;
      t_next = now + DT_MAX;
      if (t_rst >= 0.0 && t_rst < t_next) t_next = t_rst;
      if (div_run) begin
        dt_fb = time_to_gain((fb ? n_div / 2.0 : 1.0 * n_div) - phi, (t_next - now) * 1e-9);
        check(dt_fb >= 0.0, "fb edge predicted");
        if (dt_fb >= 0.0 && now + dt_fb * 1e9 < t_next) t_next = now + dt_fb * 1e9;
      end
      if (t_next < now + 1e-6) t_next = now + 1e-6;
      if (!inputs_moved()) begin
        fork
          #(t_next - now);
          @(ref_clk or band or icode or pcode or m or preset_n or pfd_en or div_rst_n);
        join_any
        disable fork;
      end
    end
  end
endmodule
