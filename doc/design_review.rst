Design review table
===================

We keep one row for each finding of the design review of the plan and for each case of the second review. The test or run named in the last column is part of ``signoff run signoff/cicbiquad.toml`` unless it says otherwise. Figures quoted here come from the schematic with wire loads unless a row names the extracted core.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - C2 returns through the insel gate and the 1 kohm source. Above 1/(2 pi Rs C2) its path fades while the Cn path stays, and the loop heads for a return ratio of -1.
     - blocker
     - Cv from the V2 node to vss, Rn in series with Cn. The first cut still gave 8 dB in LP and BP, where V2 is held by its gate alone, so C2 now has its own series resistor and both paths fade above about 5 MHz (design note on the conveyor loop margin).
     - Bench ``loop_uvc``, all five modes through 1 kohm with the real gates, at every corner (row gm_uvc). Bench ``hp_step``, a high-pass step at every corner (project row on ringing).
   * - 2
     - The sign of the x current was ambiguous, and the wrong sign removes band-pass and makes the loop positive.
     - major
     - Ix = Iy+ - Iy- with currents into the conveyor. uvc_cdiff copies y+ directly and y- through an inverting mirror.
     - Bench ``port`` on the bare conveyor (rows port_yp and port_ym), bench ``modes`` (band-pass phase near 180 degrees at its peak).
   * - 3
     - Current noise at x reaches out at about 61 uVrms per pA/rtHz, and the class-AB copies put their drain noise into x.
     - major
     - Output and copy devices degenerated with 150 kohm of rppd, so their gm is low; speed comes from the error amplifier.
     - Bench ``noise`` prints the total and each block's share (row noise).
   * - 4
     - A 20 MHz follower into 10 pF needs more output gm than the current budget allows.
     - major
     - Follower target of 10 MHz into its real load.
     - Bench ``loop_follower`` prints phase margin and unity-gain frequency of y+ and y- (row pm_follower). Bench ``supply`` (row supply_current).
   * - 5
     - All-pass flatness left out the w-node capacitance, x-node parasitics and excess phase.
     - major
     - Bottom plates on the low-impedance side, x and w facing only unswitched base strings, Rn on the ground side of Cn. The first cut still gave 2 dB, so Cx is drawn 1.4 pF below Cu, sized on the all-pass over codes and corners with the core extracted (design note on all-pass flatness).
     - Bench ``allpass`` with 20 samples at every corner and crossing, with the core extracted (row ap_flat), and bench ``ap_codes`` at five codes (project row ap_flat_codes).
   * - 6
     - Buffers at 30 dB each sum to 19 dB at out.
     - major
     - Budgets of 36 dB (followers, outbuf) and 33 dB (zbuf, zinv).
     - ``make buffer-psrr CORNER=...`` runs benches ``psrr_follower``, ``psrr_zbuf``, ``psrr_zinv`` and ``psrr_outbuf`` (project rows psrr_1m_*). Bench ``psrr`` with 20 samples (rows psrr_10k and psrr_1m).
   * - 7
     - Binary segments give steps of 6 to 8% of f0, and the untrimmed f0 is near the 20% stretch row at ff_3v6_105.
     - minor
     - The real step is carried in the f0 budget.
     - Bench ``trim`` prints f0 at every code, the largest step, the chosen code and both errors at each corner (rows f0_trimmed and f0_untrimmed).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 52

   * - #
     - Case
     - Outcome
     - What we did
   * - 1
     - A bias that never starts could pass the startup row if final were the end of the same ramp.
     - fixed
     - Final is the conducting-state current from an operating point with a nodeset, and a dead core leaves settle_us at the end of the 60 us run, so the row fails. Project row bias_final holds the final current within 3 to 8 uA (5 uA by design). The planted fault ``tests/faults/startup_gate.patch`` (start-up gate on the wrong net) must fail the startup row.
   * - 2
     - PSRR and Q are bound to the extracted core but the only configuration judges schematics.
     - fixed
     - The core is drawn (design note on the core layout), and both configurations simulate its four cells extracted with C only in every whole-filter bench. Rows psrr_10k, psrr_1m, bp_q and ap_flat are judged on 20 samples at each corner and crossing.
   * - 3
     - Corner rows could run at code 8 while the trim search chose another code.
     - fixed
     - Every whole-filter bench reads its code from the trim table, keyed on the corner's rppd sheet resistance (codes 4, 8 and 13 for the slow, typical and fast passives, 12 for the fast ones before the headroom change). Project row trim_table checks that the table holds the code the search chose.
   * - 4
     - The crossing runs leave out slow MOS with fast passives and the reverse.
     - fixed
     - Configuration ``signoff/crossings.toml`` runs every block bench and the modes, psrr and loop_uvc benches at ss MOS with fast and slow passives (3.0 V, 105 C) and ff MOS with slow passives (3.0 V, 105 C and 3.6 V, -40 C). Its first run failed gm_uvc at 7.8 dB with ss MOS and fast passives, which led to Rn of 9 kohm and 4.5 kohm in series with C2. The class-AB copies stayed in saturation at every crossing (bench ``port``).
   * - 5
     - Signed f0 errors would pass one-sided rows whenever the error is negative.
     - fixed
     - f0_err_pct and f0_untrimmed_err_pct are absolute errors, and the code is chosen by the smallest absolute error. The tests of the measurement procedures take an f0 below and one above the target.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The all-pass ripple fell with the trim code, 1.52 dB at typ and code 0, and 0.75 to 1.085 dB over 20 samples at ff_3v6_-40 with slow passives and code 4. x saw the switched ends of two rtrim cells, and Rn and the C2 series resistor did not follow the code.
     - major
     - Xr2b and Xrcb face x with their base strings. Rn and the C2 series resistor are rtrims cells on the shared code (unit Ru/24 since finding 1 of the review of the network change), and Rn sits on the ground side of Cn so that its gates' capacitance does not add to Cn (design note on trim switches). Cx is set again on the extracted core, at 3.6 pF (design note on all-pass flatness).
     - Bench ``ap_codes`` at codes 0, 4, 8, 12 and 15 at every corner and crossing (project row ap_flat_codes). Benches ``allpass`` and ``bandpass`` with 20 samples at every corner and crossing (rows ap_flat and bp_q). Bench ``loop_uvc`` at codes 0 and 15 at the two slow-MOS hot crossings (row gm_uvc_codes in ``signoff/crossings.toml``).
   * - 2
     - PSRR at 1 MHz was 31.0 dB at typ and 29.3 dB at code 0, because the trim gates and the PMOS switch wells coupled vdd into every resistor string.
     - major
     - trimdrv and every switch well run from vddt, filtered from vdd by 250 kohm of rppd and 10 pF of cap_cmim (level ``trim``). The corner is 64 kHz rather than the 32 kHz first tried, so that the trim lines settle with the bias.
     - Bench ``psrr_codes`` at codes 0, 15 and the table's at every corner and crossing (project row psrr_1m_codes), and bench ``psrr`` with the vddt drop (project row vddt_drop). Benches ``startup`` and ``tran`` print when the trim lines settle (project rows trim_settle and trim_settle_tran).
   * - 3
     - tran stopped with "timestep too small" at 6.8 us on the bias cell's vbn at ff_3v6_-40 with slow passives.
     - minor
     - The largest time step is 0.1 us instead of 0.5 us.
     - Bench ``tran`` at the four crossings in ``signoff/crossings.toml`` (rows function_tran, tran_quiet and trim_settle_tran).
   * - 4
     - The sampled rows were judged on their typical samples alone, because the locked rows named no corners. The first cut listed this as a tool fault, which it was not.
     - major
     - The locked rows name the three corners. The pending row is gone, and the crossed-corner configuration no longer repeats the sign-off corners.
     - ``signoff run signoff/cicbiquad.toml`` judges 20 samples at each of the three corners.
   * - 5
     - loop_follower loaded the follower with the first cut's network, the noise bench had no group for the C2 series resistor, and this table said the switched rtrim ends faced driven nodes while two of them faced x.
     - minor
     - loop_follower and psrr_follower load y+ with C2, its series resistor, Cv and the 1 kohm source, and y- with Rb and Cn over Rn, all in the kit's devices at code 8. The noise bench groups the trim level, Rn and the C2 resistor. Row 5 of the plan's review now says what the netlist does.
     - Reading benches/loop_follower.sp and benches/psrr_follower.sp against spice/filter.spice. Bench ``noise`` prints the groups rn and rs2.

The first cut's review did not run the mode-change and trim-change transients. They now run with ctrl driving the pins through d_cosim: bench ``mode_change`` writes LP, BP, LP and then code 4 at every corner (project rows mode_settle and mode_levels, design note on the mode and trim change).

Findings of the review of the network change
---------------------------------------------

The change of the second cut (turned rtrim cells, Rn and the C2 resistor on the code, the trim rail, the mended benches and the drawn core schematics) was reviewed before it landed, on the schematic, with the specification, the plan and the change alone. Each finding was checked again on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The core cells had lost their estimated wire loads ahead of their layout. With the loads restored, loop_uvc at ss_3v0_105 with fast passives and code 0 gave 10.3 dB, and 5 of 20 mismatch samples fell below 10 dB (9.73 dB worst).
     - major
     - The core is now simulated from its extracted layout. That gave 10.6 dB nominal and still 5 of 20 samples below 10 dB (9.59 dB worst), so the rtrims unit went from Ru/27 to Ru/24. The 20 samples then give 11.0 to 12.6 dB (design note on trim switches).
     - Bench ``loop_uvc`` at codes 0 and 15 at the slow-MOS hot crossings, nominal (project row gm_uvc_codes in ``signoff/crossings.toml``). The 20-sample run went through a scratch configuration and is not repeated in CI, for its run time.
   * - 2
     - loop_uvc opened Xrz with m = 1e-9, and 6 of 20 mismatch samples gave no value, because r3_cmc then reported a resistor length at or below zero.
     - minor
     - Xrz is opened by a length of 1 m (about 130 Mohm). The nominal margin is unchanged (10.6 dB at the case above before the unit change), and every one of the 20 samples converges.
     - Bench ``loop_uvc`` at every corner and crossing. The 20-sample run of finding 1.
   * - 3
     - The all-pass at code 0 with cold fast MOS and slow passives reached 1.07 dB in 3 of 20 samples. No row saw it, because ap_flat_codes is judged nominal and ap_flat at the table's code only.
     - minor
     - Cx was set again on the extracted core at 3.6 pF (design note on all-pass flatness). With the Ru/24 unit the worst of the five codes is 0.77 dB nominal and 0.62 to 0.88 dB over 20 samples.
     - Bench ``ap_codes`` at every corner and crossing (project row ap_flat_codes). The 20-sample run went through the scratch configuration of finding 1.
   * - 4
     - The supply bench stopped with "timestep too small" at ss_3v0_-40, as tran had at a crossing.
     - minor
     - The deck takes tran's mend, a truncation-error tolerance of 1 and a 0.1 us step. It gives 156.8 uA at ss_3v0_-40 and 209.2 uA at typ.
     - ``signoff sim signoff/cicbiquad.toml supply --corner ss_3v0_-40``. Row supply_current is judged at typ, as the specification names.
   * - 5
     - The startup bench judged trim settling with the trim lines unloaded, 0.5 to 1.0 us sooner than the loaded lines in tran.
     - minor
     - The startup bench loads the lines with seven rtrim and three rtrims cells whose strings sit at mid-rail, as in the filter. A one-teraohm shunt lets its operating point converge with them. It gives 14.7 us at typ and 16.0 us at ss_3v0_-40.
     - Bench ``startup`` at every corner and crossing (project row trim_settle).

The review also noted a dip of vddt by 130 to 422 mV, and a move of out by 7.5 to 15.6 mV, when every trim bit flips on one edge (code 0 to 15). No row limits it. vddt_drop was shown as not measured when the psrr bench ran at typ alone, because 0.25 mV looked to signoff like a missing unit prefix, so the configuration now takes that figure as printed. Noise at ff_3v6_105 is 128 uVrms, against a row that the specification holds at typ only.

The model, the ctrl register bank and the drawing of the last seven leaf cells changed no network and no block's topology. Every redrawn leaf netlist matches its earlier one device for device under netgen (design note on the drawn leaf schematics), so that change had no review of its own. ctrl drives the same pins that the benches drove before, and its effect on the filter is covered by bench ``mode_change``.

Findings in files outside the project
-------------------------------------

These were found while building the first cut, in files that the project does not edit.

- The plan's conveyor loop estimate (12 to 19 dB for sources of 300 ohm to 3 kohm) covers the modes in which V2 reaches the source, but not LP and BP, in which the select gate holds V2 stiff. Those two modes were the worst, at 8 dB in the first cut.
- With the kit's compiled models, ngspice 45 repeats noise source names and gives per-device noise totals that are not the sum of their sources (design note on reading .noise).
- Every whole-filter run logs many "voltage is greater than specified by vmax" warnings from the rppd model of the R1 rtrim cell during the operating-point search. The runs converge and the figures are not affected, as far as the benches show.
- The netlists of insel and trimdrv carry their own copy of lshift, so ngspice warns that the subcircuit is defined twice and ignores the second copy.
- The kit's KLayout deck writes its wide-line spacing rules (M1.e and M1.f, Mn.e and Mn.f, TM2.bR) as a separation from the wide lines with KLayout's default shielding. In probes on KLayout 0.30.8 that construct found no gap between two wide lines, only a wide line beside a narrow one. The kit's deck itself was not run on those probes, so this is an inference from the construct. The project's own count (``tools/rules.tcl``) measures every such gap.

Findings of the review of the signed-off filter
-----------------------------------------------

The filter as signed off was reviewed by three reviewers with held-out runs. Findings 1, 2 and 6 are mended in the circuit and read by new rows. Findings 3 to 5 (the matching of the drawn core and a check that reads it) and 7 and 8 (the model over frequency and a mode-change bench that sees the trim) are not built yet, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Band-pass at f0 with 1 Vpp in gave -22.5 dBc at typ and -19.5 dBc at ss_3v0_-40, and all-pass at 0.7 Vpp -15.9 and -18.0 dBc. The y-port copies into x fell into triode, because the 150 kohm degeneration dropped 0.75 V at the peak current under a fixed cascode bias.
     - major
     - Each cascode of uvc_cdiff that faces x takes its gate from its own copy's gate (a self-cascode), so the copy's drain follows the degeneration drop. The y+ output pair and its copy have 60 kohm instead of 150 kohm, which the noise row allows for that group alone, and the y- copies drain straight into the inverting mirrors. The trade of headroom against x-node noise and each attempt are in the design note on large-signal distortion. At typ BP, HP and AP now give -50.5, -47.5 and -45.9 dBc, and -40 dBc is reached at 1.35, 1.37 and 0.92 Vpp. Output noise rose from 109 to 117.8 uVrms.
     - Bench ``thd_f0`` at every corner and at the two slow-MOS hot crossings (project rows thd_f0_bp, thd_f0_hp and thd_f0_ap). ``make swing CORNER=...`` prints the level for -40 dBc and the 1 dB compression point in every mode (design note on large-signal headroom).
   * - 2
     - Supply rejection dipped to 24.8 dB at 28.2 MHz at typ and 23.8 dB at 26.6 MHz at ss_3v0_-40, in every mode. outbuf's loop gain stayed within 2.5 dB of unity from 8 to 27 MHz above its Ahuja zero while its phase fell, so its output impedance peaked at 2.4 kohm.
     - major
     - outbuf's cascodes go to 32u/0.5u, so its loop gain falls to about -8 dB above the zero, its PMOS on vdd are quartered in width, and its cascode and PMOS lines sit behind an RC filter from the bias line (design note on outbuf's supply rejection). The whole filter's worst from 1 kHz to 50 MHz is now 37.6 to 38.4 dB at the corners and 36.2 to 38.5 dB at the crossings. insel's wells on vdd reach out at -74 dB in low-pass and set all-pass from 1 to 5 MHz at about 43 dB, never the worst of the band, so they stay on vdd.
     - Bench ``psrr`` in low-pass and all-pass to 50 MHz at every corner and crossing (project rows psrr_band_lp and psrr_band_ap), bench ``psrr_outbuf`` (project row psrr_band_outbuf).
   * - 6
     - The trim rail's single 10 pF cap_cmim (6659 um2) broke the kit's MIM.g limit of 5625 um2 a device, and the filter used about 42700 um2 of MIM against the kit's MIM.gR recommendation of 174800 um2 a chip.
     - minor
     - The trim rail and the bias lines of bias, outbuf, zbuf, zinv and the follower are held by sg13_hv gate capacitance (design note on static rail capacitors), and uvc_cdiff lost its bias-line capacitors with its cascode-line generator. The follower's gpr and vbp carry signal and keep their MIM. The filter now holds 28559 um2 of MIM, the largest device 3327 um2.
     - Command bench ``mim`` counts the cap_cmim of the netlists that the whole-filter benches simulate (project rows mim_area and mim_device). The kit's DRC deck on the drawn core in ``signoff/uvc_core.toml``.

Findings of the review of the outbuf change
-------------------------------------------

The outbuf change of finding 2 above was reviewed before it landed by a reviewer with the specification, the plan and the change alone. It ran outbuf's loop with the filter as its source and with 10 and 12 pF, its supply rejection alone and in the filter to 50 MHz with 20 samples, a large-signal transient at f0 in three modes, the power-up at every corner and crossing, and the noise and current at typ. It found no case that misses a limit or a budget.

- Phase margin 79.8 to 87.7 degrees and gain margin 18.1 to 19.8 dB at every corner and crossing, with no closed-loop peaking from w to out.
- The whole filter's worst rejection over the band is 36.2 dB in low-pass (ss_3v0_105 with fast passives) and 35.9 dB over 20 samples there.
- With the real bias cell instead of the bench's ideal current, outbuf's own worst over the band is 47.2 to 53.7 dB, against 28.8 to 31.8 dB before the change. The committed psrr_outbuf bench feeds ib from an ideal source, so the RC filter on the bias line is read by the whole-filter psrr bench only.
- At a 1 Vpp peak the tail source runs 0.08 V into triode at ss_3v0_-40 and 0.18 V at ss_3v0_105 with fast passives (0.05 and 0.12 V before), and the tail current falls 19% at the peak. outbuf's own distortion stays near -83 dBc there.
- The operating point of loop_outbuf fails in 13 of 20 mismatch samples (15 of 20 before the change), so that bench cannot show stability under mismatch. No row samples it.
- outbuf alone gives 52 uVrms of the 109 uVrms output noise, against 35 uVrms that the plan budgets for the z path and outbuf together. The total is within 120 uVrms.

Findings of the review of the headroom change
---------------------------------------------

The change to uvc_cdiff (self-cascoded copies into x, 60 kohm on the y+ group, y- copies straight into the mirrors, no cascode-line generator), the gate capacitors on the static rails and the thd_f0 bench were reviewed before they landed, on commit 8d10290, by a reviewer with the specification, the plan and the change alone, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Band-pass at 1 Vpp and f0 at ss_3v0_105_wcs gives -39.89 dBc at trim code 0, and the 20 samples at the table's code give a mean of -42.36 dBc with a sigma of 0.81 dB (worst -40.48). The mirror-side self-cascodes keep 44 to 63 mV at the x peak, because the mirrors still carry 150 kohm.
     - major
     - None yet. Less degeneration on the mirror side costs noise, which has 2.25 uVrms left (finding 4). Listed in signoff/pending as thd_f0_codes.
     - ``signoff sim signoff/crossings.toml thd_f0 --corner ss_3v0_105_wcs --at code_override=0``. No row reads thd_f0 at the end codes yet.
   * - 2
     - All-pass at 0.7 Vpp and f0 gives -39.73 dBc at ff_3v6_-40_wcs, and -39.2 to -39.4 dBc at 0.5 and 0.6 Vpp, with the second harmonic dominant. The thd_f0 rows named only the two slow-MOS hot crossings, so CI never ran it there.
     - major
     - The thd_f0 rows now run at all four crossings. The all-pass row misses at ff_3v6_-40_wcs and stands in signoff/pending with its figure. y- carries -35 dBc of its own there and no copy is short of headroom, so the cause is not the one this change mended.
     - Bench ``thd_f0`` in ``signoff/crossings.toml`` (project rows thd_f0_bp, thd_f0_hp and thd_f0_ap at every crossing).
   * - 3
     - The inverting mirrors lag 45 degrees at 13.2 MHz (PMOS) and 17.8 MHz (NMOS) at ss_3v0_105_bcs, against mirror poles above 40 MHz in the plan's block budget. MP6C's gate on pa adds to the load. The conveyor loop keeps 12.4 dB nominal and 11.7 dB worst of 20 samples there at code 0.
     - major
     - None yet. The loop's gain margin is the row that the mirror pole bears on, and it holds. The budget was missed before this change too, by less (about 22 to 30 MHz in the designers' own runs), and the review did not measure the parent commit.
     - Bench ``loop_uvc`` at codes 0 and 15 at the slow-MOS hot crossings (project row gm_uvc_codes).
   * - 4
     - uvc_cdiff gives 78.2 uVrms of the 117.75 uVrms output noise at typ, against the plan's 60 uVrms for all current into x. The second range needs uvc_cdiff's noise at about half of its earlier 65 uVrms.
     - major
     - None yet. The specification's noise row holds at typ. Halving uvc_cdiff's noise is the first design step of the second range, and this change moves it the other way, so that range starts further off.
     - Bench ``noise`` at typ prints each block's share (row noise).
   * - 5
     - The design notes disagreed with the code: the large-signal note still listed the cascode-line generator, the static-rail note gave uvc_cdiff's MIM and a total of 30847 um2 and a tran failure at ss_3v0_-40 that no longer happens, and a loop margin of 12.8 dB where the review read 12.42 dB.
     - minor
     - Both notes now match commit 8d10290 and name the runs. ib's 5 uA ends in MB0 and biases nothing, which the large-signal note says.
     - Reading the notes against the netlists and the mim bench.

Found sound by the same reviewer: band-pass, high-pass and all-pass within -40 dBc at ss_3v0_105_bcs, ss_3v0_-40 and ff_3v0_105_wcs; the conveyor loop at least 12.4 dB in every mode at codes 0 and 15 at both slow-MOS hot crossings; the followers at least 67.3 degrees (64.3 degrees worst of 20 samples); port currents 0.969 to 0.988 in magnitude; all-pass flatness at most 0.56 dB over codes; 205 uA at typ; every gate capacitor at 3.9 to 4.3 fF/um2 at its line's voltage at ss and cold, and the trim rail settled by 15.1 us. Not run by the review: psrr, modes with mismatch, hp_step, mode_change, model and trim, and thd_f0 at typ and ff_3v6_105.
