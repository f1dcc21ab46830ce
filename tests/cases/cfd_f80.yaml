# CFD design inputs (the limits are read from the locked file named below)
kit: ihp-sg13g2
limits: signoff/cfd.limits.toml

devices: {nmos: sg13_hv_nmos, pmos: sg13_hv_pmos, resistor: rppd, capacitor: cap_cmim, min_length_um: 0.5}

# each corner takes its vref from the locked limits, and vref_range_v must hold every one
channel: {fraction: 0.8, tau_ns: 1.0, vref_range_v: [0.4, 0.6], rise_ns: [25, 35], amplitude_v: [0.1, 1.0]}

budgets: {zcd_gain: 5}

cells:
  cfd_comparator:
    bias_ua: 20              # current into the ibias pin
    bias_gm_id: 8
    chain_stages: 3          # rppd-loaded NMOS stages ahead of the PMOS-loaded pair
    chain_tail_ratio: [4, 6, 6]
    chain_gm_id: [14, 8, 8]
    chain_gain: [5, 4, 4]
    chain_units: [2, 1, 1]   # unit devices a side
    resistor_width_um: 0.5
    resistor_units: 2        # series rppd units in each load
    tail_ratio: 2            # PMOS-loaded pair tail current over the bias current
    pair_units: 2            # unit devices a side of the PMOS-loaded pair
    pair_gm_id: 10
    load_gm_id: 4            # PMOS diode loads of that pair
    decision_gm_id: 12       # NMOS diodes of the decision stage
    decision_ratio: 0.5      # cross-coupled over diode: loop gain 0.5, gain without hysteresis
    buffer_ratio: 1.0        # output buffer mirror over decision diode
    hold_ratio: 1.25         # idle hold at pb over the PMOS-loaded pair's tail
    switch_width_um: 4       # hold switches, to pb while rst is high and to vdd once released
    bleed_width_um: 2        # two NMOS in series from pa, and from pb, gates on ibias
    bleed_length_um: 10
    logic_width_um: 2        # NMOS width in the inverter and the reset latch
    logic_pmos_ratio: 1.5
    inverter_pmos_ratio: 2
    finger_um: 4             # widest finger; analog devices are split into equal fingers
    length_um: 0.5
    bias_length_um: 1.0
    input_drop_v: 0.5        # input common mode sits this far below vdd
    slopes_mv_ns: [6.75, 67.5]
  cfd_follower:
    current_ua: 150          # into the follower from its current source
    bias_ua: 25              # current drawn out of the ibias pin
    gm_id: 10
    length_um: 0.5
    source_gm_id: 12         # current source, for headroom at the pulse peak
    source_length_um: 0.5
    finger_um: 8
  cfd_diffamp:
    bias_ua: 25              # current into the ibias pin
    bias_gm_id: 14           # tail diode, for a low vdss
    bias_length_um: 0.5
    tail_ratio: 16           # tail current over the bias current
    gain: 5
    pair_units: 4            # unit devices a side
    length_um: 1.0
    finger_um: 8
    resistor_width_um: 2
    resistor_units: 2        # series rppd units in each load
    common_mode_low_v: 1.1   # lowest input common mode, vref 0.4 V with a fast PMOS follower
    peak_above_vref_v: 2.1   # follower output at a 1 V pulse peak
  cfd_attenuator:
    total_kohm: 5
    max_units: 20
    resistor_width_um: 2
    least_length_um: 0.5
  cfd_filter:
    capacitor_pf: 2          # kT/C of the filter node
    capacitor_units: 2
    resistor_units: 1
    resistor_width_um: 2
    least_length_um: 0.5
    longest_length_um: 50
  cfd_bias:
    unit_ua: 5               # current of one unit device; every output is a whole number of them
    core_units: 2            # units of M1, of M3 and of M4
    ratio: 4                 # M2 over M1
    gm_id: 10                # NMOS units, diode M1
    source_gm_id: 8          # PMOS units, diode M3
    length_um: 2
    source_length_um: 1
    finger_um: 8
    resistor_width_um: 1
    resistor_units: 2
    decoupling_pf: 0.5       # vp to vdd and vn to vss
    latch_cap_ff: 150        # x to vdd and y to vss, so that a supply ramp sets the start-up latch
    logic_width_um: 2
    logic_length_um: 0.5
    start_length_um: 1       # ms, which pulls vp down while the latch is set
    hold_length_um: 4        # mk, which holds y low until the mirror conducts
  cfd_pulse_shaper:
    chain_stages: 5          # inverters in the delay chain; must be odd
    width_target_ns: 9.5     # at the sizing corner, which sets the load length
    margin_ns: 1.5           # kept inside each end of the pulse_width row at every corner
    estimate_scale: 2.07     # ngspice width over the table estimate, extracted at tt
    chain_width_um: 2        # NMOS of each chain inverter
    chain_pmos_ratio: 2
    chain_length_um: 2
    load_width_um: 8         # NMOS gate on each chain node; its length is sized
    logic_width_um: 4        # NAND NMOS
    logic_pmos_ratio: 1
    output_width_um: 4       # output inverter NMOS, into the 50 fF load
    output_pmos_ratio: 2
    logic_length_um: 0.5
    finger_um: 4
