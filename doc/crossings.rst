Corner crossings
================

The four project corners pair each process with one supply, one temperature and one set of passives: ss at 1.62 V with high resistors and capacitors, ff at 1.98 V and -20 C with low ones. The specification's ranges allow other pairings, so before the corners count as closed we run the shortest bench of every block once at each crossing below, outside CI. Where a block stops working or misses its row at a crossing, it is mended and the case is kept as a row, or it is listed here.

Crossings
---------

The crossings are corners of crossings/gazelle_crossings.toml, a configuration that includes signoff/gazelle.toml and so judges every project row there. It sits outside signoff/, so CI does not run it.

- ss_m20C_1v98: ss, -20 C, 1.98 V, high passives. Slow and cold at the high supply.
- ff_085C_1v62: ff, 85 C, 1.62 V, low passives. Fast and hot at the low supply.
- sf_027C_1v80 and fs_027C_1v80: skewed transistors at 27 C, 1.80 V, typical passives.
- ss_085C_1v62_rc_low: ss transistors with low resistors and capacitors, at the temperature and supply of ss_085C_1v62.
- ff_m20C_1v98_rc_high: ff transistors with high resistors and capacitors, at the temperature and supply of ff_m20C_1v98.

The first two keep the passives that the project corners give their process. The benches are clockgen (clock generator), switch_ron (bootstrapped switches), ota (OTA with its bias), loop (hold loop), startup (power-up of the whole circuit), and the transient benches track (function, power and output common mode) and settle (hold settling and the common mode through a stretched hold).

Running
-------

``make crossings`` runs ``signoff sim crossings/gazelle_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH/CROSSING`` for each bench at each crossing, two runs at a time, and writes each run's output to build/crossings/BENCH/CROSSING.log. It goes through every case and fails at the end if any run missed a row or could not run. A whole pass of the seven benches took 4 minutes with CROSSING_JOBS=8 on 8 cores; CROSSING_JOBS sets how many runs go at once (two by default).

Results on the present circuit
------------------------------

The seven benches ran on the circuit of commit db57a5b (VBPC held by 2 pF, the bottom-plate kick cancellation, fewer fingers in the drawn core, the servo pair in its own p-well), with the core extracted from its layout, from 13:31 to 13:35 UTC on 2026-12-26, as ``make crossings CROSSING_JOBS=8`` in a clean clone of that commit. Every row of the seven benches is met at every crossing except power at the two crossings with a 1.98 V supply. The power row holds at tt, 1.8 V alone, as the specification gives it, and ``--corner`` applies it at the crossing too: 1.065 mW at ss_m20C_1v98 and 1.059 mW at ff_m20C_1v98_rc_high are the same circuit at 10 % more supply, as is the project corner ff_m20C_1v98, so they are not misses of the design. The target ended with a failing status because of those two lines. The switch_ron and clockgen rows are met at every crossing (input switch Ron change at most 0.66 ohm at ss_085C_1v62_rc_low, CLK to P2 at most 1.436 ns there, least P1E lead 0.218 ns at ff_m20C_1v98_rc_high). The largest output common-mode errors are 2.67 mV (out_cm) and 3.98 mV (out_cm_hold), both under the 5 mV rows. The least OTA gain is 64.0 dB at ff_085C_1v62.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 8 16 12 14

   * - Crossing
     - track: function, out_cm, power
     - settle: settle, out_cm_hold
     - startup
     - loop: margin, CM margin, crossover
     - ota: least gain, least margin
     - Rows
   * - ss_m20C_1v98
     - function 0.923 mV, out_cm 1.55 mV, power 1.065 mW
     - settle 0.0006 mV, out_cm_hold 1.88 mV
     - 1.10 us
     - 74.9°, 85.6°, 98.7 MHz
     - 70.3 dB, 100 mV
     - power (see below)
   * - ff_085C_1v62
     - 0.858 mV, 0.50 mV, 0.827 mW
     - 0.0035 mV, 0.74 mV
     - 1.00 us
     - 69.7°, 87.2°, 86.0 MHz
     - 64.0 dB, 86 mV
     - met
   * - sf_027C_1v80
     - 0.841 mV, 0.77 mV, 0.920 mW
     - 0.0032 mV, 1.36 mV
     - 0.95 us
     - 74.9°, 86.2°, 92.7 MHz
     - 70.0 dB, 89 mV
     - met
   * - fs_027C_1v80
     - 0.928 mV, 0.18 mV, 0.959 mW
     - 0.0002 mV, 2.07 mV
     - 1.10 us
     - 73.7°, 86.3°, 91.9 MHz
     - 64.6 dB, 72 mV
     - met
   * - ss_085C_1v62_rc_low
     - 0.911 mV, 2.07 mV, 0.825 mW
     - 0.0012 mV, 3.98 mV
     - 1.30 us
     - 73.5°, 86.6°, 85.6 MHz
     - 64.2 dB, 73 mV
     - met
   * - ff_m20C_1v98_rc_high
     - 0.854 mV, 2.67 mV, 1.059 mW
     - 0.0022 mV, 2.92 mV
     - 0.95 us
     - 76.0°, 86.1°, 99.5 MHz
     - 70.1 dB, 74 mV
     - power (see below)

Earlier results on the drawn core
---------------------------------

The ota, loop, switch_ron and clockgen benches ran on the circuit of that time (common-mode servo in the bias generator, 800 fF refresh capacitors, split clock drivers, the core before its fingers were reduced), with the core extracted from its layout, from 22:42 to 23:07 UTC on 2026-12-25, as ``make crossings CROSSING_BENCHES="clockgen switch_ron ota loop"``. The startup bench ran on the same circuit, with the core extracted, from 03:03 to 03:16 UTC on 2026-12-26, as ``make crossings CROSSING_BENCHES=startup CROSSING_JOBS=6``. Every row of those five benches is met at every crossing. The least OTA gain is 62.1 dB at fs_027C_1v80, the closest any crossing comes to its row. The slowest start-up is 1.45 us at ss_085C_1v62_rc_low against 5 us, and the largest common-mode error at the end of the start-up run is 3.39 mV at ss_m20C_1v98.

.. list-table::
   :header-rows: 1
   :widths: 18 10 56 16

   * - Crossing
     - Bench
     - Figures
     - Rows
   * - ss_m20C_1v98
     - ota
     - least gain 68.3 dB (mid-scale 69.2 dB), least margin 79 mV
     - met
   * - ss_m20C_1v98
     - loop
     - crossover 101.0 MHz, phase margin 74.6 degrees, common-mode margin 86.5 degrees
     - met
   * - ss_m20C_1v98
     - switch_ron
     - input plus top plate 53.0 ohm, input Ron change 0.16 ohm
     - met
   * - ss_m20C_1v98
     - clockgen
     - CLK to P2 0.997 ns, gaps 0.459, 0.591 and 0.491 ns, lead 0.296 ns
     - met
   * - ss_m20C_1v98
     - startup
     - biased within 1 % and common mode within 5 mV after 1.35 us; output common mode 3.39 mV from VCM at the end of the run
     - met
   * - ff_085C_1v62
     - ota
     - least gain 63.9 dB (mid-scale 66.9 dB), least margin 96 mV
     - met
   * - ff_085C_1v62
     - loop
     - crossover 90.6 MHz, phase margin 68.7 degrees, common-mode margin 87.8 degrees
     - met
   * - ff_085C_1v62
     - switch_ron
     - input plus top plate 85.8 ohm, input Ron change 0.51 ohm
     - met
   * - ff_085C_1v62
     - clockgen
     - CLK to P2 0.959 ns, gaps 0.454, 0.597 and 0.487 ns, lead 0.295 ns
     - met
   * - ff_085C_1v62
     - startup
     - biased within 1 % and common mode within 5 mV after 1.05 us; output common mode 1.21 mV from VCM at the end of the run
     - met
   * - sf_027C_1v80
     - ota
     - least gain 70.5 dB (mid-scale 71.8 dB), least margin 95 mV
     - met
   * - sf_027C_1v80
     - loop
     - crossover 99.6 MHz, phase margin 73.2 degrees, common-mode margin 87.0 degrees
     - met
   * - sf_027C_1v80
     - switch_ron
     - input plus top plate 60.0 ohm, input Ron change 0.23 ohm
     - met
   * - sf_027C_1v80
     - clockgen
     - CLK to P2 0.979 ns, gaps 0.449, 0.589 and 0.486 ns, lead 0.284 ns
     - met
   * - sf_027C_1v80
     - startup
     - biased within 1 % and common mode within 5 mV after 1.10 us; output common mode 1.94 mV from VCM at the end of the run
     - met
   * - fs_027C_1v80
     - ota
     - least gain 62.1 dB (mid-scale 63.1 dB), least margin 66 mV
     - met
   * - fs_027C_1v80
     - loop
     - crossover 92.2 MHz, phase margin 73.7 degrees, common-mode margin 87.8 degrees
     - met
   * - fs_027C_1v80
     - switch_ron
     - input plus top plate 67.1 ohm, input Ron change 0.28 ohm
     - met
   * - fs_027C_1v80
     - clockgen
     - CLK to P2 0.998 ns, gaps 0.470, 0.603 and 0.498 ns, lead 0.309 ns
     - met
   * - fs_027C_1v80
     - startup
     - biased within 1 % and common mode within 5 mV after 1.30 us; output common mode 2.86 mV from VCM at the end of the run
     - met
   * - ss_085C_1v62_rc_low
     - ota
     - least gain 62.9 dB (mid-scale 66.7 dB), least margin 69 mV
     - met
   * - ss_085C_1v62_rc_low
     - loop
     - crossover 87.3 MHz, phase margin 73.3 degrees, common-mode margin 87.2 degrees
     - met
   * - ss_085C_1v62_rc_low
     - switch_ron
     - input plus top plate 102.1 ohm, input Ron change 0.66 ohm
     - met
   * - ss_085C_1v62_rc_low
     - clockgen
     - CLK to P2 1.436 ns, gaps 0.677, 0.869 and 0.723 ns, lead 0.438 ns
     - met
   * - ss_085C_1v62_rc_low
     - startup
     - biased within 1 % and common mode within 5 mV after 1.45 us; output common mode 2.62 mV from VCM at the end of the run
     - met
   * - ff_m20C_1v98_rc_high
     - ota
     - least gain 69.5 dB (mid-scale 70.1 dB), least margin 79 mV
     - met
   * - ff_m20C_1v98_rc_high
     - loop
     - crossover 105.9 MHz, phase margin 74.4 degrees, common-mode margin 87.3 degrees
     - met
   * - ff_m20C_1v98_rc_high
     - switch_ron
     - input plus top plate 33.1 ohm, input Ron change 0.02 ohm
     - met
   * - ff_m20C_1v98_rc_high
     - clockgen
     - CLK to P2 0.709 ns, gaps 0.331, 0.435 and 0.356 ns, lead 0.218 ns
     - met
   * - ff_m20C_1v98_rc_high
     - startup
     - biased within 1 % and common mode within 5 mV after 1.15 us; output common mode 1.91 mV from VCM at the end of the run
     - met

Earlier results on the schematic
--------------------------------

These runs were made on the schematic as it stood between 15:13 and 15:55 UTC on 2026-12-25, and are kept as the record of how the crossings were closed. They predate the last changes (the width of the VBPC triode replica, which was set from a hand-run OTA bench at the seven corners including fs_027C_1v80, the sink replica's centring, the bare switch cell of the drawn core) and the runs on the extracted core, so they do not describe the present circuit. The first results section does. The blocks were being changed while these runs were made, so each line gives the time of its run (UTC, 2026-12-25). The target ran from 15:13 to 15:37. The clock generator, switch and OTA benches were run again from 15:52 to 15:55 with the same command, after the bootstrapped switch, the OTA and the clock generator's bench loads had changed, and the two loop runs that could not start were repeated at 15:40. Lines marked as superseded are the first runs of those cases.

.. list-table::
   :header-rows: 1
   :widths: 18 10 40 20 12

   * - Crossing
     - Bench
     - Figures
     - Row
     - Run
   * - ss_m20C_1v98
     - clockgen
     - CLK to P2 0.983 ns, gaps 0.444, 0.528 and 0.436 ns (P1 to P2, P2 to P1, P2 to P1E), lead 0.296 ns
     - all five clock rows met
     - signoff sim, 15:52
   * - ff_085C_1v62
     - clockgen
     - CLK to P2 0.975 ns, gaps 0.457, 0.598 and 0.494 ns, lead 0.308 ns
     - met
     - signoff sim, 15:52
   * - sf_027C_1v80
     - clockgen
     - CLK to P2 1.001 ns, gaps 0.448, 0.573 and 0.473 ns, lead 0.305 ns
     - met
     - signoff sim, 15:52
   * - fs_027C_1v80
     - clockgen
     - CLK to P2 0.979 ns, gaps 0.455, 0.557 and 0.463 ns, lead 0.302 ns
     - met
     - signoff sim, 15:53
   * - ss_085C_1v62_rc_low
     - clockgen
     - CLK to P2 1.420 ns, gaps 0.656, 0.812 and 0.677 ns, lead 0.442 ns
     - met
     - signoff sim, 15:53
   * - ff_m20C_1v98_rc_high
     - clockgen
     - CLK to P2 0.715 ns, gaps 0.333, 0.410 and 0.337 ns, lead 0.220 ns
     - met
     - signoff sim, 15:53
   * - ss_m20C_1v98
     - switch_ron
     - track pair 53.0 ohm, input change 0.16 ohm
     - switch_ron, switch_ron_change met
     - signoff sim, 15:53
   * - ff_085C_1v62
     - switch_ron
     - 85.8 ohm, 0.51 ohm
     - met
     - signoff sim, 15:53
   * - sf_027C_1v80
     - switch_ron
     - 60.0 ohm, 0.22 ohm
     - met
     - signoff sim, 15:54
   * - fs_027C_1v80
     - switch_ron
     - 67.1 ohm, 0.28 ohm
     - met
     - signoff sim, 15:53
   * - ss_085C_1v62_rc_low
     - switch_ron
     - 102.1 ohm, 0.66 ohm
     - met
     - signoff sim, 15:54
   * - ss_085C_1v62_rc_low
     - switch_ron
     - 152.4 ohm, 1.20 ohm (superseded, switch before its redesign)
     - switch_ron missed by 22.4 ohm
     - make crossings, 15:35
   * - ff_m20C_1v98_rc_high
     - switch_ron
     - 33.1 ohm, 0.02 ohm
     - met
     - signoff sim, 15:54
   * - ss_m20C_1v98
     - ota
     - gain 68.1 dB, least cascode margin 85 mV
     - ota_gain met
     - signoff sim, 15:54
   * - ff_085C_1v62
     - ota
     - 62.4 dB, 88 mV
     - met
     - signoff sim, 15:54
   * - ff_085C_1v62
     - ota
     - 61.5 dB, 86 mV (superseded)
     - ota_gain missed by 0.48 dB
     - make crossings, 15:35
   * - sf_027C_1v80
     - ota
     - 67.8 dB, 74 mV
     - met
     - signoff sim, 15:54
   * - fs_027C_1v80
     - ota
     - 61.7 dB, 45 mV
     - ota_gain missed by 0.32 dB
     - signoff sim, 15:54
   * - ss_085C_1v62_rc_low
     - ota
     - 63.2 dB, 77 mV
     - met
     - signoff sim, 15:55
   * - ff_m20C_1v98_rc_high
     - ota
     - 66.7 dB, 72 mV
     - met
     - signoff sim, 15:55
   * - ss_m20C_1v98
     - loop
     - phase margin 76.9 deg at 105 MHz, common mode 85.6 deg
     - hold_loop_pm, cm_loop_pm met
     - signoff sim, 15:40
   * - ss_m20C_1v98
     - loop
     - none, the deck did not yet include gazelle_cmref (superseded)
     - not run
     - make crossings, 15:29
   * - ff_085C_1v62
     - loop
     - 74.5 deg at 92 MHz, 87.8 deg
     - met
     - signoff sim, 15:40
   * - ff_085C_1v62
     - loop
     - none, as above (superseded)
     - not run
     - make crossings, 15:29
   * - sf_027C_1v80
     - loop
     - 78.4 deg at 86 MHz, 84.9 deg
     - met
     - make crossings, 15:30
   * - fs_027C_1v80
     - loop
     - 76.1 deg at 85 MHz, 86.1 deg
     - met
     - make crossings, 15:31
   * - ss_085C_1v62_rc_low
     - loop
     - 76.5 deg at 81 MHz, 86.9 deg
     - met
     - make crossings, 15:33
   * - ff_m20C_1v98_rc_high
     - loop
     - 79.0 deg at 91 MHz, 84.6 deg
     - met
     - make crossings, 15:33
   * - ss_m20C_1v98
     - startup
     - 0.65 us, common mode 2.0 mV from VCM at the end
     - startup met
     - make crossings, 15:18
   * - ff_085C_1v62
     - startup
     - 0.85 us, 0.4 mV
     - met
     - make crossings, 15:22
   * - sf_027C_1v80
     - startup
     - 0.70 us, 0.9 mV
     - met
     - make crossings, 15:22
   * - fs_027C_1v80
     - startup
     - 0.85 us, 3.3 mV
     - met
     - make crossings, 15:27
   * - ss_085C_1v62_rc_low
     - startup
     - 1.65 us, 1.0 mV
     - met
     - make crossings, 15:29
   * - ff_m20C_1v98_rc_high
     - startup
     - 0.50 us, 1.3 mV
     - met
     - make crossings, 15:31

The clock generator contains no resistors or capacitors of the kit, so its passive crossings give exactly the figures of ss_085C_1v62 and ff_m20C_1v98.

Misses
------

These misses were found in the earlier runs on the schematic. On the circuit of the earlier drawn-core results, every crossing met its rows: the OTA gain was 62.1 dB at fs_027C_1v80 and 63.9 dB at ff_085C_1v62. On the present circuit it is 64.6 and 64.0 dB there.

- **OTA gain at fs, 27 C, 1.80 V.** The gain over the held range is 61.7 dB against 62 dB. The PMOS sources (XM3, XM4) keep only 45 to 49 mV of Vds above Vdsat, against 70 mV in the cascode budget, while sf keeps 74 mV. The folding nodes sit too close to VDD when the PMOS is slow and the NMOS fast, which pointed at the VBPC replica not following the PMOS cascode across that skew. The replica's width was then set from a hand-run OTA bench at seven corners including this crossing.
- **OTA gain at ff, 85 C, 1.62 V.** The first run gave 61.5 dB, and the run after the OTA's later changes gives 62.4 dB, 0.4 dB above the row. It stays close to the limit.
- **Switches at ss with low capacitors.** Before the switch was redesigned, the track pair reached 152.4 ohm at ss_085C_1v62_rc_low. The low MIM corner shrinks the boost capacitor and with it the gate overdrive, but the earlier switch was not run at ss_085C_1v62 at the same time, so the share of the crossing in that figure is not known. The redesigned switch (a larger boost capacitor on the top-plate switch, and the well on the bottom plate) gives 102.1 ohm at the crossing and 99.4 ohm at ss_085C_1v62.

Runs that could not start
-------------------------

The loop bench failed at ss_m20C_1v98 and ff_085C_1v62 in the target's pass with ``unknown subckt ... gazelle_cmref``. The hold fixture already placed the new VCMB sampler while the loop deck did not yet include its file. Both cases ran and met their rows when repeated at 15:40.
