// FILEK real-number model: the 16 x 16-bit key store and its secure supply, for chip simulation.
//
// One block a section below, each written as its equation; VDD is a real input, everything else of the
// analog side (VSTORE, ERASE, the cells' split) is a real state advanced every T_STEP_NS, and the
// comparator's output CMP drives the real top-up logic (rtl/topup.sv, instantiated, not re-modelled),
// whose OSC_EN runs the model's oscillator and pump and whose ARMED is the macro's ARMED.
//
// Ports as the macro's (cell filek_top), VDD a real; VSS, IBIAS and the bias are inside the figures.
// Real ports and variables, $isunknown, and delays in always blocks only: the subset that Icarus
// (-g2012) and Verilator (--timing) both take. Verilator is two-state: it shows no X on an output, so
// the unknown answers below are seen in Icarus; both never arm on bad input.
//
// Parameters: each has a default and says where the model bench takes it; the bench writes them into
// filek_params.svh at each corner. The defaults are the typical corner's: `model tt` of 2026-12-24 (the
// model bench at tt; the leakage and the store's drain from its 85 C run, the rest from its 27 C run),
// or, where the bench takes none, the block bench named beside it.
//
// Bad input: an X or Z on a logic pin, or a NaN on VDD, makes Q and ARMED unknown, holds the top-up
// logic in reset (it never arms) and freezes the analog states; a write before ARMED or during PD
// changes nothing; VDD below the trip erases.
`timescale 1ns / 1ps
module filek #(
    // ---- supply and logic
    parameter real VDD_MIN        = 1.08,   // V: the low end of the supply range (specification)
    parameter real V_LOGIC_MIN    = 0.60,   // V: below it the lv logic and the comparator lose their state (estimate, no bench)
    // ---- storage capacitor and its drain
    parameter real C_STORE_PF     = 40.04,  // pF: Cstore at the corner (model bench, pump deck: c_store_pf)
    parameter real R_STORE_MOHM   = 68.19,  // MOhm: 2 VDD / the store's drain in power-down (leak deck: i_vstore_na)
    parameter real V_PRE_DROP     = 0.45,   // V: the precharge diode leaves VSTORE this far under VDD at power-up (doubler bench, vpre_v; not run by the model bench)
    // ---- oscillator and pump
    parameter real F_OSC_MHZ      = 14.47,  // MHz: PH1's frequency (pump deck: freq_mhz)
    parameter real T_OSC_START_NS = 0.15,   // ns: OSC_EN rising to PH1's first rise (pump deck: t_osc_start_ns)
    parameter real V_PUMP_K       = 1.989,  // the pump's level over VDD, Vp / VDD (pump deck: fit of vcyc_N)
    parameter real A_PUMP         = 0.834,  // a cycle leaves this share of Vp - V (pump deck: fit, a = exp(-1/(f tau)))
    parameter real F_FIRST        = 0.165,  // the first cycle of a burst closes this share of Vp - V (pump deck: vcyc_1, vcyc_2; about 1 - A_PUMP)
    parameter real Q_SW_PC        = 1.38,   // pC: charge from VDD a cycle beyond twice what reaches VSTORE (pump deck: q_burst_pc)
    // ---- comparator
    parameter real V_ARMED_K      = 1.854,  // armed level over VDD (cmp deck: v_armed_v / vdd)
    parameter real V_SAG_K        = 1.745,  // sag level over VDD (cmp deck: v_sag_v / vdd)
    // ---- power-down leakage
    parameter real I_LEAK_VDD_UA  = 1.243,  // uA: every block from VDD in PD, IBIAS included (leak deck: i_vdd_ua)
    // ---- erase driver
    parameter real V_TRIP         = 0.964,  // V: VDD at the trip on the 1 us cut ramp (driver deck: vtrip_v)
    parameter real V_TRIP_HYST    = 0.14,   // V: ERASE is let go with VDD this far above the trip on a restore (erasedrv bench, rail_idle: about 1.10 V at tt; not run by the model bench)
    parameter real T_ERASE_DLY_NS = 25.1,   // ns: trip to the rail starting to rise (driver deck: t_half_ns, t_rise_ns)
    parameter real TAU_ERASE_NS   = 18.5,   // ns: the rail's time constant to its level (driver deck: t_half_ns, t_rise_ns)
    parameter real V_ERASE        = 1.163,  // V: the settled erase level (driver deck: erase_v)
    parameter real V_STORE_MIN    = 1.245,  // V: the lowest VSTORE that still gives V_ERASE (erasedrv bench, vstore_min_v; not run by the model bench)
    parameter real I_ERASE_NA     = 500.0,  // nA: drawn from VSTORE while erasing (the plan's budget; erasedrv bench, i_erase_na)
    parameter real C_ERASE_PF     = 0.53,   // pF: the rail's load charged from the store: 256 erase gates (about 0.35 pF, erasedrv bench) + 163 fF of rail wire + 16 fF of latch gates (the cut deck's load); not run by the model bench
    // ---- cells
    parameter real V_EQ_K         = 0.895,  // the erase device overpowers a cell once ERASE > V_EQ_K x VDD (cell deck: lowest equalising level at 0.95 V)
    parameter real TAU_EQ_NS      = 0.05,   // ns: |Q-QB| decays with this time constant once it does (cell deck)
    parameter real V_SPLIT_ERASED = 0.05,   // V: |Q-QB| below which a cell holds no key (specification)
    // ---- access
    parameter real T_ACCESS_NS    = 3.11,   // ns: CLK to Q (access bench, t_access_ns at ss_cold; not run by the model bench)
    // ---- the model's own step
    parameter real T_STEP_NS      = 1.0     // ns: the analog states' step
) (
    input  real         VDD,
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        PD,
    input  logic        RST_N,
    output logic        ARMED
);
  // ---- the analog states (readable by a bench: the model's observables)
  real vstore;        // V: the storage capacitor
  real erase;         // V: the erase rail
  real split;         // V: the worst cell's |Q-QB| (the cells share one rail, so one split serves them all)
  real q_vdd_pc;      // pC: charge drawn from VDD since time 0 (leakage, pump cycles)
  real q_store_pc;    // pC: charge drawn from VSTORE by the erase driver while erasing
  real t_trip_ns;     // ns: time of the last trip
  logic cmp;          // comparator output: 1 above the armed level, 0 below the sag level
  logic tripped;      // the erase driver has tripped (GUARD)
  logic erased;       // every cell's split fell below V_SPLIT_ERASED since the key was written
  logic vdd_seen;     // VDD has been above the release level since power-up
  logic ph1;          // the oscillator's phase 1, the logic's clock
  logic osc_en;       // from the top-up logic
  logic armed_rtl;    // from the top-up logic
  logic [15:0] mem [0:15];
  int   n_bursts;     // bursts started (OSC_EN rising) since time 0
  int   n_cycles;     // pump cycles of the present burst
  int   writes_refused;
  real  t_burst_ns;   // time of the last burst's start
  real  q_burst_start_pc;
  real  q_last_burst_pc;  // pC: charge from VDD from one burst's start to the next's, less the leakage
  real  t_last_period_ns; // ns: from one burst's start to the next

  // ---- bad input: an unknown logic pin, or VDD not a number (NaN: exponent all ones, fraction not 0)
  wire [63:0] vdd_bits = $realtobits(VDD);
  wire vdd_nan = (vdd_bits[62:52] == 11'h7ff) && (vdd_bits[51:0] != 52'd0);
  wire bad = vdd_nan || $isunknown({CLK, EN, WE, A, D, PD, RST_N});

  // ---- supply: the logic keeps its state above V_LOGIC_MIN; the top-up logic is held in reset below
  // it, while RST_N is low, and on bad input (so it never arms on bad input)
  logic logic_up;
  always_comb logic_up = !vdd_nan && (VDD > V_LOGIC_MIN);
  logic rst_logic_n;
  always_comb rst_logic_n = RST_N === 1'b1 && logic_up && !bad;

  // ---- the top-up logic itself (rtl/topup.sv), clocked by the model's PH1
  topup u_topup (.ph1(ph1), .rst_n(rst_logic_n), .cmp(cmp), .osc_en(osc_en), .armed(armed_rtl));

  // ---- oscillator: OSC_EN (with GUARD low, VDD up) starts PH1 after T_OSC_START_NS, at F_OSC_MHZ
  logic osc_run;
  always_comb osc_run = osc_en && !tripped && logic_up && !bad;
  always begin : oscillator
    ph1 = 1'b0;
    wait (osc_run);
    #(T_OSC_START_NS);
    while (osc_run) begin
      ph1 = 1'b1;
      #(500.0 / F_OSC_MHZ);
      ph1 = 1'b0;
      #(500.0 / F_OSC_MHZ);
    end
  end

  // ---- pump: at each PH1 rise after the first of a burst, VSTORE closes a share of the way to its
  // level Vp = V_PUMP_K x VDD: F_FIRST on the first cycle, 1 - A_PUMP on each later one (the pump
  // deck finds the two nearly equal); VDD pays Q_SW_PC a cycle plus twice the charge that reaches VSTORE
  always @(posedge ph1) begin : pump
    real vp, dv;
    if (osc_run) begin
      vp = V_PUMP_K * VDD;
      q_vdd_pc = q_vdd_pc + Q_SW_PC;
      if (n_cycles > 0 && vp > vstore) begin
        dv = ((n_cycles == 1) ? F_FIRST : (1.0 - A_PUMP)) * (vp - vstore);
        vstore   = vstore + dv;
        q_vdd_pc = q_vdd_pc + 2.0 * C_STORE_PF * dv;
      end
      n_cycles = n_cycles + 1;
    end
  end

  // ---- bursts: counted at OSC_EN rising, for the burst charge and period (design review DR-11)
  always @(posedge osc_en) begin : bursts
    if (n_bursts > 0) begin
      t_last_period_ns = $realtime - t_burst_ns;
      q_last_burst_pc  = q_vdd_pc - q_burst_start_pc - I_LEAK_VDD_UA * 1.0e-3 * t_last_period_ns;
    end
    n_bursts         = n_bursts + 1;
    n_cycles         = 0;
    t_burst_ns       = $realtime;
    q_burst_start_pc = q_vdd_pc;
  end

  // ---- every T_STEP_NS: storage decay, comparator, erase driver, erase rail, cells, leakage
  initial begin
    vstore = 0.0; erase = 0.0; split = 0.0; q_vdd_pc = 0.0; q_store_pc = 0.0;
    cmp = 1'b0; tripped = 1'b0; erased = 1'b1; vdd_seen = 1'b0;
    n_bursts = 0; n_cycles = 0; writes_refused = 0;
    t_trip_ns = 0.0; t_burst_ns = 0.0; q_burst_start_pc = 0.0; q_last_burst_pc = 0.0; t_last_period_ns = 0.0;
    for (int w = 0; w < 16; w++) mem[w] = 'x;
  end

  always #(T_STEP_NS) begin : analog
    real dt, rc_ns, v_lvl, e_target, e_new, e_on;
    dt = T_STEP_NS;
    if (!vdd_nan) begin
      // storage decay between bursts: V = V0 exp(-t/RC), R from the leakage on VSTORE
      rc_ns  = R_STORE_MOHM * C_STORE_PF * 1.0e3;
      vstore = vstore * $exp(-dt / rc_ns);
      // precharge: the diode holds VSTORE at least VDD - V_PRE_DROP
      if (vstore < VDD - V_PRE_DROP) vstore = VDD - V_PRE_DROP;

      // comparator: hysteresis between the sag and armed levels, both scaling with VDD
      if (!logic_up) cmp = 1'b0;
      else if (vstore >= V_ARMED_K * VDD) cmp = 1'b1;
      else if (vstore <= V_SAG_K * VDD) cmp = 1'b0;

      // erase driver: trips as VDD falls below V_TRIP once VDD has been in range (or, VDD never
      // reaching the release level, once the store can power it: the driver that starts tripped),
      // lets go once VDD is V_TRIP_HYST above the trip; GUARD (tripped) stops the pump
      if (VDD >= V_TRIP + V_TRIP_HYST) begin
        vdd_seen = 1'b1;
        tripped  = 1'b0;
      end else if (VDD < V_TRIP && (vdd_seen || vstore >= V_STORE_MIN)) begin
        if (!tripped) t_trip_ns = $realtime;
        tripped = 1'b1;
      end
      if (!logic_up && !tripped) vdd_seen = 1'b0;

      // erase rail: after T_ERASE_DLY_NS, a first-order rise to V_ERASE (less what a low store
      // cannot give); the pull-down holds it at 0 otherwise
      v_lvl    = vstore - (V_STORE_MIN - V_ERASE);
      e_target = (tripped && ($realtime - t_trip_ns >= T_ERASE_DLY_NS)) ? ((v_lvl < V_ERASE) ? ((v_lvl > 0.0) ? v_lvl : 0.0) : V_ERASE) : 0.0;
      e_new    = e_target + (erase - e_target) * $exp(-dt / TAU_ERASE_NS);
      if (e_new > erase) begin
        // the rail's load is charged from the store
        q_store_pc = q_store_pc + C_ERASE_PF * (e_new - erase);
        vstore     = vstore - C_ERASE_PF * (e_new - erase) / C_STORE_PF;
      end
      erase    = e_new;
      if (tripped) begin
        q_store_pc = q_store_pc + I_ERASE_NA * 1.0e-6 * dt;
        vstore     = vstore - I_ERASE_NA * 1.0e-6 * dt / C_STORE_PF;
        if (vstore < 0.0) vstore = 0.0;
      end

      // cells: a written cell holds |Q-QB| = VDD; its high node follows VDD down; once ERASE is above
      // V_EQ_K x VDD the erase device shorts Q to QB: d|Q-QB|/dt = -|Q-QB| / TAU_EQ_NS
      if (split > VDD) split = (VDD > 0.0) ? VDD : 0.0;
      e_on = V_EQ_K * VDD;
      if (erase > e_on) split = split * $exp(-dt / TAU_EQ_NS);
      if (!erased && split < V_SPLIT_ERASED && erase > e_on) begin
        erased = 1'b1;
        for (int w = 0; w < 16; w++) mem[w] = 'x;  // the cells come back by their own mismatch
      end

      // leakage from VDD: every block in power-down (PD or not, the model counts the PD figure)
      if (logic_up) q_vdd_pc = q_vdd_pc + I_LEAK_VDD_UA * 1.0e-3 * dt;
    end
  end
  // ---- accesses: on CLK rising, with VDD up, PD low and EN high; a read gives Q T_ACCESS_NS later
  // (data kept); a write needs ARMED (the write lockout), and is refused otherwise or during PD
  logic [15:0] q_r;
  logic access_ok;
  always_comb access_ok = logic_up && !tripped && !bad;
  always @(posedge CLK) begin : access
    logic [15:0] rd;
    if (access_ok && PD === 1'b0 && EN === 1'b1) begin
      if (WE === 1'b1) begin
        if (armed_rtl === 1'b1) begin
          mem[A] = D;
          split  = VDD;
          erased = 1'b0;
        end else begin
          writes_refused = writes_refused + 1;
        end
      end else begin
        rd = mem[A];
        #(T_ACCESS_NS);
        q_r = rd;
      end
    end else if (EN === 1'b1 && WE === 1'b1) begin
      writes_refused = writes_refused + 1;
    end
  end

  // ---- outputs: unknown on bad input; ARMED only while the logic is powered
  assign Q     = bad ? 16'hxxxx : q_r;
  assign ARMED = bad ? 1'bx : (armed_rtl && logic_up);
endmodule
