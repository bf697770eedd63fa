// ---------------------------------------------------------------
// ldo.sv  real-number model of the regulator
// ---------------------------------------------------------------
`timescale 1ns/1ps

module ldo #(parameter real DT = 1e-10) (
  input  real        vin,
  input  real        iload,
  input  logic       en, mode,
  input  logic [3:0] trim_out,
  input  logic [2:0] trim_cb,
  output real        vout, pg
);

  // ---------------------------------------------------------------
  // Nodes
  // ---------------------------------------------------------------
  // VIN and VSS are driven. d, a and zc sit one PMOS gate voltage below
  // VIN and are held as deviations from their balanced levels, referred
  // to VIN. PG and VOUT are held as node voltages.

  localparam int VIN_NODE = 0, VSS_NODE = 1, D_NODE = 2, A_NODE = 3, ZC_NODE = 4,
                 PG_NODE = 5, VOUT_NODE = 6;

  localparam int D = 0, A = 1, Z = 2, G = 3, O = 4, J = 5, N = 6;

  // state of each node, -1 for a driven one
  function automatic int node_state(int node);
    case (node)
      D_NODE:    return D;
      A_NODE:    return A;
      ZC_NODE:   return Z;
      PG_NODE:   return G;
      VOUT_NODE: return O;
      default:   return -1;
    endcase
  endfunction

  // 1 for a node held against VIN, 0 for one held against VSS
  function automatic real node_rides(int node);
    return (node == VSS_NODE || node == PG_NODE || node == VOUT_NODE) ? 0.0 : 1.0;
  endfunction

  function automatic string node_name(int node);
    case (node)
      VIN_NODE:  return "vin";
      VSS_NODE:  return "vss";
      D_NODE:    return "d";
      A_NODE:    return "a";
      ZC_NODE:   return "zc";
      PG_NODE:   return "pg";
      default:   return "vout";
    endcase
  endfunction

  // couplings of the core beyond its named capacitors
  // c_X_Y is the charge on X per volt on Y. Between two of the model's
  // nodes both directions are given, because the MOS transcapacitances
  // are not reciprocal (M5 couples a into PG about nine times as
  // strongly as PG into a). Capacitance of d and a to VSS and of PG to
  // VIN cannot be told apart from the sinks' supply current in the
  // core's admittances, so the sink terms carry it and those pairs have
  // no entry.
  int wire_first [$];
  int wire_second [$];

  task automatic add_wire(input int first, input int second);
    wire_first.push_back(first);
    wire_second.push_back(second);
  endtask

  // the nodes of C_F and of C_C
  function automatic bit named_pair(int first, int second);
    return (first == D_NODE  && second == VOUT_NODE) || (first == VOUT_NODE && second == D_NODE) ||
           (first == ZC_NODE && second == PG_NODE)   || (first == PG_NODE   && second == ZC_NODE);
  endfunction

  // every ordered pair of d, a, zc, PG and VOUT but those of C_F and
  // C_C, then the rails
  task automatic declare_wires;
    for (int first = D_NODE; first <= VOUT_NODE; first++)
      for (int second = D_NODE; second <= VOUT_NODE; second++)
        if (first != second && !named_pair(first, second))
          add_wire(first, second);
    add_wire(ZC_NODE,   VIN_NODE);
    add_wire(ZC_NODE,   VSS_NODE);
    add_wire(PG_NODE,   VSS_NODE);
    add_wire(VOUT_NODE, VIN_NODE);
    add_wire(VOUT_NODE, VSS_NODE);
  endtask

  // A coupling between two of the model's nodes may read negative: the
  // R_Z line's distributed capacitance gives a to zc a small negative
  // one, and the MOS transcapacitances add to others. A capacitance to
  // VIN or VSS must not be negative.
  function automatic bit wire_may_be_negative(int index);
    return node_state(wire_first[index]) >= 0 && node_state(wire_second[index]) >= 0;
  endfunction

  // ---------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------

  string param_name [$];
  real   param_value [$];
  bit    param_seen [$];

  real vref;
  real divider_ratio [16];
  real cb [8];
  real injector_gain, injector_tau;
  real cf, cc, rz, cout;
  real gm1_full,   gm1_low;
  real ro1_full,   ro1_low;
  real ca, cd;
  real gmd_full,   gmd_low;
  real gmm_full,   gmm_low;
  real gtail_full, gtail_low;
  real itail_full, itail_low;
  real gm2_full,   gm2_low;
  real ro2_full,   ro2_low;
  real is2_full,   is2_low;
  real sink_vin_d, sink_vin_cap_d;
  real sink_vin_a, sink_vin_cap_a;
  real sink_vin_pg, sink_vin_cap_pg;
  real gmp, gdsp, cgs, cgd, cx;
  real kp, vtp, iop;
  real wire_cap [$];

  // derived
  real lambda;    // 1/V, pass output conductance per amp
  real vsg_op;    // V, pass source-gate voltage at iop

  function automatic int param_index(string name);
    for (int i = 0; i < param_name.size(); i++)
      if (param_name[i] == name) return i;
    return -1;
  endfunction

  function automatic real param(string name);
    return param_value[param_index(name)];
  endfunction

  function automatic string wire_name(int first, int second);
    return $sformatf("c_%s_%s", node_name(first), node_name(second));
  endfunction

  function automatic bit is_number(string text);
    int  i = 0;
    int  digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic declare_names;
    param_name = '{"vref", "injector_gain", "injector_tau", "cf", "cc", "rz", "cout",
                   "gm1_full", "gm1_low", "ro1_full", "ro1_low", "ca", "cd",
                   "gmd_full", "gmd_low", "gmm_full", "gmm_low", "gtail_full", "gtail_low",
                   "itail_full", "itail_low",
                   "gm2_full", "gm2_low", "ro2_full", "ro2_low", "is2_full", "is2_low",
                   "sink_vin_d", "sink_vin_cap_d", "sink_vin_a", "sink_vin_cap_a",
                   "sink_vin_pg", "sink_vin_cap_pg",
                   "gmp", "gdsp", "cgs", "cgd", "cx", "kp", "vtp", "iop"};
    for (int code = 0; code < 16; code++)
      param_name.push_back($sformatf("divider_ratio_%0d", code));
    for (int code = 0; code < 8; code++)
      param_name.push_back($sformatf("cb_%0d", code));
    declare_wires();
    for (int i = 0; i < wire_first.size(); i++)
      param_name.push_back(wire_name(wire_first[i], wire_second[i]));
    for (int i = 0; i < param_name.size(); i++) begin
      param_value.push_back(0.0);
      param_seen.push_back(0);
    end
  endtask

  task automatic read_parameters;
    string file, line, name, text, extra;
    int    fd, fields, index, hash, line_number;
    real   value;
    bit    negative_wire;

    declare_names();
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "ldo: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "ldo: cannot open parameter file %s", file);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len() && hash < 0; i++)
        if (line[i] == "#") hash = i;
      if (hash >= 0) line = line.substr(0, hash - 1);
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2)
        $fatal(1, "ldo: %s line %0d: expected 'name value'", file, line_number);
      index = param_index(name);
      if (index < 0)
        $fatal(1, "ldo: %s line %0d: unknown parameter %s", file, line_number, name);
      if (param_seen[index])
        $fatal(1, "ldo: %s line %0d: %s given twice", file, line_number, name);
      if (!is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "ldo: %s line %0d: %s has no number (%s)", file, line_number, name, text);
      param_value[index] = value;
      param_seen[index] = 1;
    end
    $fclose(fd);

    for (int i = 0; i < param_name.size(); i++)
      if (!param_seen[i])
        $fatal(1, "ldo: %s lacks parameter %s", file, param_name[i]);

    vref            = param("vref");
    injector_gain   = param("injector_gain");
    injector_tau    = param("injector_tau");
    cf              = param("cf");
    cc              = param("cc");
    rz              = param("rz");
    cout            = param("cout");
    gm1_full        = param("gm1_full");
    gm1_low         = param("gm1_low");
    ro1_full        = param("ro1_full");
    ro1_low         = param("ro1_low");
    ca              = param("ca");
    cd              = param("cd");
    gmd_full        = param("gmd_full");
    gmd_low         = param("gmd_low");
    gmm_full        = param("gmm_full");
    gmm_low         = param("gmm_low");
    gtail_full      = param("gtail_full");
    gtail_low       = param("gtail_low");
    itail_full      = param("itail_full");
    itail_low       = param("itail_low");
    gm2_full        = param("gm2_full");
    gm2_low         = param("gm2_low");
    ro2_full        = param("ro2_full");
    ro2_low         = param("ro2_low");
    is2_full        = param("is2_full");
    is2_low         = param("is2_low");
    sink_vin_d      = param("sink_vin_d");
    sink_vin_cap_d  = param("sink_vin_cap_d");
    sink_vin_a      = param("sink_vin_a");
    sink_vin_cap_a  = param("sink_vin_cap_a");
    sink_vin_pg     = param("sink_vin_pg");
    sink_vin_cap_pg = param("sink_vin_cap_pg");
    gmp             = param("gmp");
    gdsp            = param("gdsp");
    cgs             = param("cgs");
    cgd             = param("cgd");
    cx              = param("cx");
    kp              = param("kp");
    vtp             = param("vtp");
    iop             = param("iop");
    for (int code = 0; code < 16; code++)
      divider_ratio[code] = param($sformatf("divider_ratio_%0d", code));
    for (int code = 0; code < 8; code++)
      cb[code] = param($sformatf("cb_%0d", code));
    negative_wire = 0;
    for (int i = 0; i < wire_first.size(); i++) begin
      wire_cap.push_back(param(wire_name(wire_first[i], wire_second[i])));
      if (wire_cap[i] < 0 && !wire_may_be_negative(i)) negative_wire = 1;
    end

    // These divide the node equations, so a zero would give NaN later.
    if (cf <= 0 || cc <= 0 || cx <= 0 || rz <= 0 || cout <= 0 || ca <= 0 || cd <= 0 ||
        ro1_full <= 0 || ro1_low <= 0 || ro2_full <= 0 || ro2_low <= 0 ||
        itail_full <= 0 || itail_low <= 0 || is2_full <= 0 || is2_low <= 0 ||
        kp <= 0 || iop <= 0 || gmd_full <= 0 || gmd_low <= 0 ||
        gmm_full <= 0 || gmm_low <= 0 || injector_tau <= 0)
      $fatal(1, "ldo: %s: capacitances, resistances, currents, kp, gmd, gmm and injector_tau must be positive", file);
    if (negative_wire)
      $fatal(1, "ldo: %s: a c_X_Y capacitance to VIN or VSS is negative", file);

    lambda = gdsp / iop;
    vsg_op = vtp + $sqrt(2.0 * iop / kp);

    // The small-signal gmp and the square law are taken from the same block
    // run, so a disagreement beyond 20 % means a mixed-up parameter file.
    if ($sqrt(2.0 * kp * iop) > 1.2 * gmp || $sqrt(2.0 * kp * iop) < gmp / 1.2)
      $fatal(1, "ldo: %s: sqrt(2 kp iop) = %g S disagrees with gmp = %g S", file,
             $sqrt(2.0 * kp * iop), gmp);
  endtask

  // ---------------------------------------------------------------
  // Node equations
  // ---------------------------------------------------------------
  // mass * dx/dt = net_current(x) + drive * dVIN/dt, one row a node and
  // one for the injector current. The passive branches are stamped into
  // mass, drive and conductance, the devices are written out in evaluate.

  real state [N];
  real mass [N*N];
  real conductance [N*N];
  real jacobian [N*N];
  real net_current [N];
  real drive [N];
  real matrix [N*N];
  real rhs [N];

  real gm1, ro1, gmd, gmm, gtail, itail, gm2, ro2, is2;
  real beta, injection;

  real vin_last;
  real vin_bias = 0.0;    // VIN at the DC operating point
  bit  settled = 0;
  logic [8:0] controls_last = 'x;

  task automatic select_operating_values;
    gm1       = mode ? gm1_full   : gm1_low;
    ro1       = mode ? ro1_full   : ro1_low;
    gmd       = mode ? gmd_full   : gmd_low;
    gmm       = mode ? gmm_full   : gmm_low;
    gtail     = mode ? gtail_full : gtail_low;
    itail     = mode ? itail_full : itail_low;
    gm2       = mode ? gm2_full   : gm2_low;
    ro2       = mode ? ro2_full   : ro2_low;
    is2       = mode ? is2_full   : is2_low;
    beta      = divider_ratio[trim_out];
    injection = injector_gain * cb[trim_cb];
  endtask

  // charge on one node per volt on another
  task automatic coupling(input int first, input int second, input real value);
    int p, q;
    p = node_state(first);
    q = node_state(second);
    if (p < 0) return;
    mass[N*p + p] += value;
    if (q >= 0) mass[N*p + q] -= value;
    drive[p] -= value * (node_rides(first) - node_rides(second));
  endtask

  // capacitor between two nodes
  task automatic capacitor(input int first, input int second, input real value);
    coupling(first, second, value);
    coupling(second, first, value);
  endtask

  // resistor between two nodes that ride the same rail
  // Nodes on different rails would need their DC levels, which the model
  // does not hold, so such a resistor stops the run.
  task automatic resistor(input int first, input int second, input real value);
    int p, q;
    if (node_rides(first) != node_rides(second))
      $fatal(1, "ldo: resistor between %s and %s, which ride different rails",
             node_name(first), node_name(second));
    p = node_state(first);
    q = node_state(second);
    if (p >= 0) begin
      conductance[N*p + p] += 1.0 / value;
      if (q >= 0) conductance[N*p + q] -= 1.0 / value;
    end
    if (q >= 0) begin
      conductance[N*q + q] += 1.0 / value;
      if (p >= 0) conductance[N*q + p] -= 1.0 / value;
    end
  endtask

  task automatic build_network;
    for (int i = 0; i < N*N; i++) begin
      mass[i] = 0.0;
      conductance[i] = 0.0;
    end
    for (int i = 0; i < N; i++) drive[i] = 0.0;

    // devices
    capacitor(D_NODE,    VIN_NODE,  cd);
    capacitor(A_NODE,    VIN_NODE,  ca);
    capacitor(D_NODE,    VOUT_NODE, cf);
    capacitor(PG_NODE,   ZC_NODE,   cc);
    resistor (ZC_NODE,   A_NODE,    rz);
    capacitor(PG_NODE,   VIN_NODE,  cgs);
    capacitor(PG_NODE,   VOUT_NODE, cgd);
    capacitor(PG_NODE,   VOUT_NODE, cx);
    capacitor(VOUT_NODE, VSS_NODE,  cout);

    // couplings of the core
    for (int i = 0; i < wire_first.size(); i++)
      coupling(wire_first[i], wire_second[i], wire_cap[i]);

    // injector lag
    mass[N*J + J] = injector_tau;
    drive[J] = -injection;

    // supply current of the sinks, quadrature part
    drive[D] -= sink_vin_cap_d;
    drive[A] -= sink_vin_cap_a;
    drive[G] -= sink_vin_cap_pg;
  endtask

  // pass current law
  // Square law above vtp, triode below vdsat, output conductance gdsp at
  // iop, never negative.
  task pass_current(input real vsg, input real vsd,
                    output real current, output real di_dvsg, output real di_dvsd);
    real overdrive, square;
    overdrive = vsg - vtp;
    current = 0.0;
    di_dvsg = 0.0;
    di_dvsd = 0.0;
    if (overdrive <= 0.0 || vsd <= 0.0) return;
    if (vsd >= overdrive) begin
      square  = 0.5 * kp * overdrive * overdrive;
      current = square * (1.0 + lambda * (vsd - overdrive));
      di_dvsg = kp * overdrive * (1.0 + lambda * (vsd - overdrive)) - square * lambda;
      di_dvsd = square * lambda;
    end else begin
      current = kp * (overdrive * vsd - 0.5 * vsd * vsd);
      di_dvsg = kp * vsd;
      di_dvsd = kp * (overdrive - vsd);
    end
  endtask

  // right-hand side and its Jacobian
  task evaluate(input real vin_now, input real iload_now);
    real x_d, x_a, v_g, v_o, i_j, supply;
    real diff_arg, diff_tanh, diff_half, d_diff_dvo;
    real s2_arg, s2_tanh, i_s2, slope_s2;
    real i_pass, di_dvsg, di_dvsd;

    x_d = state[D];
    x_a = state[A];
    v_g = state[G];
    v_o = state[O];
    i_j = state[J];
    supply = vin_now - vin_bias;

    // linear branches
    for (int i = 0; i < N; i++) begin
      net_current[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        net_current[i] -= conductance[N*i + j] * state[j];
        jacobian[N*i + j] = -conductance[N*i + j];
      end
    end

    // OTA pair, tail-limited
    diff_arg   = gm1 * (vref - beta * v_o) / itail;
    diff_tanh  = $tanh(diff_arg);
    diff_half  = 0.5 * itail * diff_tanh;
    d_diff_dvo = -0.5 * gm1 * beta * (1.0 - diff_tanh * diff_tanh);

    // second stage, current-limited
    s2_arg   = (-gm2 * x_a - (v_g - vin_now + vsg_op) / ro2) / is2;
    s2_tanh  = $tanh(s2_arg);
    i_s2     = is2 * s2_tanh;
    slope_s2 = 1.0 - s2_tanh * s2_tanh;

    pass_current(vin_now - v_g, vin_now - v_o, i_pass, di_dvsg, di_dvsd);

    // node d: mirror diode, pair half, the pair's tail, sinks
    // A rise at a takes current from the pair's a side and, through the
    // common tail, hands part of it back on the d side.
    net_current[D] += -gmd * x_d - diff_half + gtail * x_a - sink_vin_d * supply;
    jacobian[N*D + D] += -gmd;
    jacobian[N*D + A] +=  gtail;
    jacobian[N*D + O] += -d_diff_dvo;

    // node a: mirror output, pair half, output resistance, injector, sinks
    net_current[A] += -gmm * x_d + diff_half - x_a / ro1 + i_j - sink_vin_a * supply;
    jacobian[N*A + D] += -gmm;
    jacobian[N*A + A] += -1.0 / ro1;
    jacobian[N*A + O] +=  d_diff_dvo;
    jacobian[N*A + J] +=  1.0;

    // PG: second stage and its sink's supply current
    net_current[G] += i_s2 - sink_vin_pg * supply;
    jacobian[N*G + A] += -gm2 * slope_s2;
    jacobian[N*G + G] += -slope_s2 / ro2;

    // VOUT: pass device and load
    net_current[O] += i_pass - iload_now;
    jacobian[N*O + G] += -di_dvsg;
    jacobian[N*O + O] += -di_dvsd;

    // injector
    net_current[J] += -i_j;
    jacobian[N*J + J] += -1.0;
  endtask

  // Gaussian elimination with partial pivoting, matrix * rhs' = rhs
  task eliminate;
    int  pivot;
    real factor, swap;
    for (int k = 0; k < N; k++) begin
      pivot = k;
      for (int i = k + 1; i < N; i++)
        if ($abs(matrix[N*i + k]) > $abs(matrix[N*pivot + k])) pivot = i;
      if (pivot != k) begin
        for (int j = 0; j < N; j++) begin
          swap = matrix[N*k + j];
          matrix[N*k + j] = matrix[N*pivot + j];
          matrix[N*pivot + j] = swap;
        end
        swap = rhs[k];
        rhs[k] = rhs[pivot];
        rhs[pivot] = swap;
      end
      for (int i = k + 1; i < N; i++) begin
        if (matrix[N*i + k] == 0.0) continue;
        factor = matrix[N*i + k] / matrix[N*k + k];
        for (int j = k; j < N; j++) matrix[N*i + j] -= factor * matrix[N*k + j];
        rhs[i] -= factor * rhs[k];
      end
    end
    for (int k = N - 1; k >= 0; k--) begin
      for (int j = k + 1; j < N; j++) rhs[k] -= matrix[N*k + j] * rhs[j];
      rhs[k] /= matrix[N*k + k];
    end
  endtask

  // one linearly implicit step
  // theta = 0.5 is the trapezoidal rule, theta = 1 backward Euler.
  task advance(input real step, input real theta,
               input real vin_old, input real vin_new, input real iload_now);
    evaluate(theta * vin_new + (1.0 - theta) * vin_old, iload_now);
    for (int i = 0; i < N*N; i++) matrix[i] = mass[i] / step - theta * jacobian[i];
    for (int i = 0; i < N; i++) rhs[i] = net_current[i] + drive[i] * (vin_new - vin_old) / step;
    eliminate();
    for (int i = 0; i < N; i++) state[i] += rhs[i];

    // PG cannot leave the rails, nor VOUT fall below ground
    if (state[G] > vin_new) state[G] = vin_new;
    if (state[G] < 0.0)     state[G] = 0.0;
    if (state[O] < 0.0)     state[O] = 0.0;
  endtask

  // ---------------------------------------------------------------
  // DC operating point
  // ---------------------------------------------------------------
  // Backward Euler with a growing step is Newton's method on f(x) = 0
  // once the step is long, and the short first steps keep it from
  // jumping out of the tanh limits.
  task automatic settle_dc;
    real step, change;
    vin_bias = vin;
    state[O] = vref / beta;
    state[G] = vin - vtp - $sqrt(2.0 * (iload > 0.0 ? iload : 0.0) / kp);
    state[A] = 0.0;
    state[D] = 0.0;
    state[Z] = 0.0;
    state[J] = 0.0;
    step = 1e-9;
    for (int i = 0; i < 200; i++) begin
      advance(step, 1.0, vin, vin, iload);
      change = 0.0;
      for (int k = 0; k < N; k++) change += $abs(rhs[k]);
      if (step >= 1e-3 && change < 1e-12) break;
      if (step < 1e-3) step *= 2.0;
    end
    if (change >= 1e-9)
      $display("ldo: warning: DC operating point not converged (last change %g V)", change);
  endtask

  // ---------------------------------------------------------------
  // Time loop
  // ---------------------------------------------------------------

  initial begin
    vout = 0.0;
    pg   = 0.0;
    read_parameters();

    forever begin
      #(DT * 1e9);
      if ((^{en, mode, trim_out, trim_cb}) === 1'bx)
        $fatal(1, "ldo: en, mode, trim_out or trim_cb unknown at %t", $realtime);
      if ({mode, trim_out, trim_cb} !== controls_last) begin
        select_operating_values();
        build_network();
        controls_last = {mode, trim_out, trim_cb};
      end

      if (!en) begin
        // off: PG pulled to VIN, load discharges VOUT
        state[D] = 0.0;
        state[A] = 0.0;
        state[Z] = 0.0;
        state[G] = vin;
        state[J] = 0.0;
        state[O] -= iload * DT / mass[N*O + O];
        if (state[O] < 0.0) state[O] = 0.0;
        settled = 1;
      end else if (!settled) begin
        settle_dc();
        settled = 1;
      end else begin
        advance(DT, 0.5, vin_last, vin, iload);
      end

      vin_last = vin;
      vout = state[O];
      pg   = state[G];
    end
  end

endmodule
