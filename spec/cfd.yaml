# CFD design inputs (the limits are read from the locked file named below)
kit: ihp-sg13g2
limits: signoff/cfd.limits.toml

devices: {nmos: sg13_hv_nmos, pmos: sg13_hv_pmos, resistor: rppd, capacitor: cap_cmim, min_length_um: 0.5}

channel: {fraction: 0.75, tau_ns: 1.0, vref_v: 0.5, vref_range_v: [0.4, 0.6], arming_threshold_mv: 5,
          rise_ns: [25, 35], amplitude_v: [0.1, 1.0]}

budgets: {supply_current_ua: 2000, comparator_ua: 500, regeneration_tau_ps: 50, zcd_gain: 5}

cells:
  cfd_comparator:
    bias_ua: 20              # current into the ibias pin
    bias_gm_id: 8
    tail_ratio: 8            # preamplifier tail current over the bias current
    pair_units: 4            # unit devices a side of the input pair
    pair_gm_id: 10
    load_gm_id: 4            # PMOS diode loads of the preamplifier
    decision_gm_id: 6        # NMOS diodes of the decision stage
    decision_ratio: 0.75     # cross-coupled over diode, below 1 so the stage has no hysteresis
    buffer_ratio: 1.0        # output buffer mirror over decision diode
    logic_width_um: 2        # NMOS width in the inverter and the reset latch
    logic_pmos_ratio: 1.5
    inverter_pmos_ratio: 2
    finger_um: 4             # widest finger; analog devices are split into equal fingers
    length_um: 0.5
    bias_length_um: 1.0
    input_drop_v: 0.5        # input common mode sits this far below vdd
    slopes_mv_ns: [6.75, 67.5]
