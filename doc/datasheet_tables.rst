.. Written by doc/tables.py from signoff's values.csv and table.md. Do not edit.

.. list-table:: Rows of the specification and of the project
   :header-rows: 1
   :widths: 16 18 50 16

   * - Row
     - Figure
     - Definition
     - Corners
   * - settle
     - settle.error_mv
     - Hold settling error 20 ns after the hold edge, 1 V differential step
     - every corner
   * - ota_gain
     - ota.gain_db
     - OTA DC gain
     - every corner
   * - hold_loop_pm
     - loop.pm_deg
     - Hold-loop phase margin, differential, Middlebrook injection
     - every corner
   * - sfdr
     - sfdr.sfdr_db
     - SFDR, 1 Vpp differential, 64-sample coherent near-Nyquist sine
     - every corner
   * - noise
     - noise.total_uv
     - Input-referred sampled noise, rms differential, .noise estimate plus kT/C
     - tt_027C_1v80
   * - offset
     - offset.offset_mv
     - Input-referred offset, mean plus and minus three sigma, no trim
     - tt_027C_1v80
   * - power
     - track.power_mw
     - Power from the 1.8 V supply and the reference current
     - tt_027C_1v80
   * - function_typical
     - track.error_mv
     - Held samples against the input at their sampling instants, 1 Vpp differential sine, typical
     - tt_027C_1v80
   * - function
     - track.error_mv
     - Held samples against the input at their sampling instants, 1 Vpp differential sine
     - every corner
   * - cm_loop_pm
     - loop.cm_pm_deg
     - Common-mode loop phase margin in hold, switched-capacitor CMFB
     - every corner
   * - startup
     - startup.time_us
     - Power-up from all nodes at 0 V to bias within 1 % and output common mode within 5 mV
     - every corner
   * - model_agreement
     - model.sfdr_delta_db
     - Model SFDR against the transistors on the same 64-sample tone
     - tt_027C_1v80
   * - settle_40msps
     - settle.error_mv
     - Hold settling error 11 ns after the hold edge at 40 MS/s
     - tt_027C_1v80
   * - sfdr_66
     - sfdr.sfdr_db
     - SFDR at typical, stretch
     - tt_027C_1v80
   * - model_sfdr_4096
     - model.sfdr_4096_db
     - Model SFDR over 4096 coherent samples, reported
     - tt_027C_1v80
   * - switch_ron
     - switch_ron.track_ron_ohm
     - Input plus top-plate switch Ron, each at its worst over 0.45 to 1.15 V
     - every corner
   * - switch_ron_change
     - switch_ron.input_delta_ohm
     - Input switch Ron change over the input range, 0.55 to 1.05 V
     - every corner
   * - device_stress
     - stress.stress_v
     - Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device over a track and a hold with full-scale steps
     - every corner
   * - out_cm
     - track.cm_error_mv
     - Output common mode from VCM at the first read of the track bench
     - every corner
   * - out_cm_mismatch
     - offset.cm_error_mv
     - Output common mode from VCM at the offset read, in each mismatch sample
     - tt_027C_1v80
   * - out_cm_hold
     - settle.cm_hold_mv
     - Output common mode from VCM, worst from the read 20 ns into hold to the end of a 200 ns hold
     - every corner
   * - hold_feedthrough
     - settle.feedthrough_mv
     - Held output change between the input's two states late in a stretched hold
     - every corner
   * - clock_p2_delay
     - clockgen.p2_delay_ns
     - CLK falling to P2 rising at 50 %, the hold edge's delay
     - every corner
   * - clock_gap_p1_p2
     - clockgen.gap_p1_p2_ns
     - Non-overlap gap, P1 falling to P2 rising at 50 %
     - every corner
   * - clock_gap_p2_p1
     - clockgen.gap_p2_p1_ns
     - Non-overlap gap, P2 falling to P1 rising at 50 %
     - every corner
   * - clock_gap_p2_p1e
     - clockgen.gap_p2_p1e_ns
     - Non-overlap gap, P2 falling to P1E rising at 50 %, the first track edge after hold
     - every corner
   * - clock_p1e_lead
     - clockgen.p1e_lead_ns
     - P1E falling ahead of P1 falling at 50 %, for bottom-plate sampling
     - every corner
   * - model_sfdr
     - model.model_sfdr_db
     - Model SFDR on the 64-sample tone of the sfdr row, from parameters extracted at the same corner
     - tt_027C_1v80
   * - model_track_lag
     - lag.track_lag_ns
     - Lag of the model's held tone behind the input at 31/64 of fs, against the 1 ns budget of the track time constant
     - tt_027C_1v80


.. list-table:: Every row at every corner in build/signoff/gazelle (extracted core, values.csv of 2026-12-26 19:09 UTC)
   :header-rows: 1
   :widths: 16 14 11 11 11 11 12

   * - Row
     - Limit
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_m20C_1v62
     - ff_m20C_1v98
     - Status
   * - settle
     - ≤ 0.5 mV
     - 0.0012
     - 0.0071
     - 0.0022
     - 0.0002
     - met
   * - ota_gain
     - ≥ 62 dB
     - 68.4
     - 64.16
     - 67.39
     - 70.07
     - met
   * - hold_loop_pm
     - ≥ 60 deg
     - 74.59
     - 74.6
     - 74.3
     - 74.98
     - met
   * - sfdr
     - ≥ 58 dB
     - 105.9
     - 77.18
     - 92.51
     - 105.2
     - met
   * - noise
     - ≤ 180 uV
     - 162.8
     - –
     - –
     - –
     - met
   * - offset
     - -10 to 10 mV, mean ± 3σ of 30
     - -2.307 to 2.503
     - –
     - –
     - –
     - met
   * - power
     - ≤ 1 mW
     - 0.9879
     - –
     - –
     - –
     - met
   * - function_typical
     - ≤ 2 mV
     - 0.8685
     - –
     - –
     - –
     - met
   * - function
     - ≤ 2 mV
     - 0.8685
     - 1.095
     - 0.992
     - 0.7005
     - met
   * - cm_loop_pm
     - ≥ 45 deg
     - 86.21
     - 85.83
     - 85.75
     - 87.06
     - met
   * - startup
     - ≤ 5 us
     - 0.9993
     - 1.249
     - 1.399
     - 0.8993
     - met
   * - model_agreement
     - ≤ 3 dB
     - 1.996
     - –
     - –
     - –
     - met
   * - settle_40msps (stretch)
     - ≤ 0.5 mV
     - 0.2003
     - –
     - –
     - –
     - met (stretch)
   * - sfdr_66 (stretch)
     - ≥ 66 dB
     - 105.9
     - –
     - –
     - –
     - met (stretch)
   * - model_sfdr_4096 (stretch)
     - ≥ 58 dB
     - 103.1
     - –
     - –
     - –
     - met (stretch)
   * - switch_ron
     - ≤ 130 ohm
     - 63.32
     - 99.35
     - 77.12
     - 33.48
     - met
   * - switch_ron_change
     - ≤ 5 ohm
     - 0.2469
     - 0.4818
     - 0.3896
     - 0.05996
     - met
   * - device_stress
     - ≤ 1.98 V
     - 1.9
     - 1.907
     - 1.931
     - 2.067
     - missed
   * - out_cm
     - ≤ 5 mV
     - 0.2985
     - 1.567
     - 0.8247
     - 1.863
     - met
   * - out_cm_mismatch
     - ≤ 5 mV, each of 30 samples
     - 0.015 to 2.035 over 30 samples
     - –
     - –
     - –
     - met
   * - out_cm_hold
     - ≤ 5 mV
     - 0.8469
     - 2.294
     - 1.56
     - 2.024
     - met
   * - hold_feedthrough
     - ≤ 0.05 mV
     - 0.0009
     - 0.0002
     - 0.0004
     - 0.0001
     - met
   * - clock_p2_delay
     - ≤ 1.5 ns
     - 0.9797
     - 1.436
     - 1.473
     - 0.7094
     - met
   * - clock_gap_p1_p2
     - 0.3 to 1 ns
     - 0.4526
     - 0.6742
     - 0.6842
     - 0.3292
     - met
   * - clock_gap_p2_p1
     - 0.3 to 1 ns
     - 0.5953
     - 0.8741
     - 0.8802
     - 0.4375
     - met
   * - clock_gap_p2_p1e
     - 0.3 to 1 ns
     - 0.4886
     - 0.724
     - 0.73
     - 0.3561
     - met
   * - clock_p1e_lead
     - ≥ 0.2 ns
     - 0.2955
     - 0.442
     - 0.4267
     - 0.2202
     - met
   * - model_sfdr
     - ≥ 58 dB
     - 103.1
     - –
     - –
     - –
     - met
   * - model_track_lag
     - ≤ 1 ns
     - 0.7797
     - –
     - –
     - –
     - met


.. list-table:: Model parameters
   :header-rows: 1
   :widths: 26 8 12 12 12 12

   * - Parameter
     - Unit
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_m20C_1v62
     - ff_m20C_1v98
   * - Source resistance
     - ohm
     - 200
     - not run
     - not run
     - not run
   * - Sampling capacitor, each side
     - pF
     - 3.019
     - not run
     - not run
     - not run
   * - OTA input common mode (VX)
     - V
     - 1.032
     - not run
     - not run
     - not run
   * - Feedback factor in hold
     - 
     - 0.6001
     - not run
     - not run
     - not run
   * - Hold-loop crossover
     - MHz
     - 92.89
     - not run
     - not run
     - not run
   * - Hold-loop phase margin
     - deg
     - 74.59
     - not run
     - not run
     - not run
   * - Slew rate, differential
     - V/us
     - 97.97
     - not run
     - not run
     - not run
   * - Offset, input referred
     - mV
     - 0.0003241
     - not run
     - not run
     - not run
   * - Input switch Ron over 0.45 to 1.15 V
     - ohm
     - 26.82 to 27.17
     - not run
     - not run
     - not run
   * - Top-plate switch Ron over 0.45 to 1.15 V
     - ohm
     - 21.99 to 36.16
     - not run
     - not run
     - not run
   * - OTA gain over -0.5 to 0.5 V differential output
     - V/V
     - 2630 to 3030
     - not run
     - not run
     - not run


.. list-table:: Drawn core, build/layout/gazelle_core.gds
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um²)
   * - gazelle_core
     - 154.2
     - 301.5
     - 46497
