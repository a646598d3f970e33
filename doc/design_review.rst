Design review
=============

The plan was reviewed against the requirements alone, by readers who had not
written it. Each finding below is a failing case worked from kit model
parameters and Liberty tables, without simulation. The fix is in the
plan or the design, and the last column names the test, bench or pending key
that covers it. Pending keys are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff_cold 13 enabled units of about 100 uS each against 55 ohm at x
       compress the weights as 1 - alpha N with alpha near 0.0065, which
       leaves HR3 at 35 to 38 dB before any other error.
     - serious
     - alpha at most 0.003 at ff_cold, C_bb of at least 5 C_f, slice L of
       0.5 um, per-code weights in the model.
     - mix25 hr3 at ff_cold; the core bench of the model's block runs steps
       the extracted core through codes 0 to 13 at every corner; the weights
       bench holds codes 5 and 12 with the core driving the baseband stage
       and its gate driven through C_ac, and the row weight_compression
       holds G(12)/12 over G(5)/5 there at 0.979 or more at every corner
       (alpha at most 0.003).
   * - DR2
     - A disabled slice's channel charge leaves g, so code-12 samples see
       1.2 % less gate voltage with a C_ac of 20 pF (0.0034 of HR3).
     - serious
     - C_ac of 60 pF, a budget line, code-dependent k_in in the model.
     - budget line in ``mixdac.budget``; k_in from the gate charge of the
       same code steps, held by the row gate_step (k_in at code 12 over code
       5 within 0.4 %) at every corner.
   * - DR3
     - The sequencer's rise and fall delays and line loads reach the slices
       unbudgeted, about 0.009 of HR3 at the slow corners.
     - serious
     - 14 identical retiming flip-flops on one local clock line in the
       channel.
     - driver_timing at every corner; the staggered-line mix25 variant at
       reltol 2.5e-4 (``make stagger``, ``runs/mix25_stagger_tt.txt``, on
       09ab0f2) read the gain within 0.01 dB of mix25 as CI runs it, and
       HR3 0.09 dB higher and HR5 0.35 dB lower (48.32 against 48.67 dB)
       than mix25 at the same tolerance in the accuracy runs of 4066e4c,
       beyond the case's 0.3 dB; listed as a miss (``stagger``).
   * - DR4
     - The slices' own switching widens the 90-degree window by 90 to 110 ps
       at ss_hot.
     - serious
     - last-stage ramps under 60 ps, on and off edges from the same kind of
       transition, separate on and off delays in the model.
     - driver_timing (on, off and pulse error) and mix25 at ss_hot and
       ss_cold.
   * - DR5
     - Retuning from 4443 to 8192 without reset leaves codes 6, 13, 11, 3 and
       29 dB of HR3.
     - serious
     - The registered tuning word reloads the accumulator to 16'h1000 on
       every change.
     - ``tests/test_sequence.py`` (reference); the sequencer testbench runs
       4443 for 4560 cycles, then 8192, and checks 5, 12, 12, 5 with their
       signs (row sequencer_failures); ``make retune`` read the 13.56 MHz
       gain after a retune from 25 MHz within 0.01 dB of mix13
       (``runs/mix13_retune_tt.txt``).
   * - DR6
     - A one-cycle 16-bit add misses 200 MHz at ss_100C_1v60 (5.8 ns with
       the derate).
     - serious
     - two 8-bit halves with a registered carry.
     - flow setup slack (row sequencer_setup).
   * - DR7
     - At 1.6 V the cells are slower cold, and the flow timed only the hot
       slow corner.
     - serious
     - the flow also times ss_n40C_1v60.
     - flow setup slack over the three corners (row sequencer_setup).
   * - DR8
     - The CMFB loop, with feedback factor 1, reaches about 28 degrees at a
       30 MHz GBW.
     - serious
     - CMFB budgeted on its own, second-stage gm of at least 2 mS a side at
       ss_hot.
     - stability pm_cm_deg at every corner.
   * - DR9
     - With C_f : C_bb of 24 : 40, 43 % of the sum-frequency current reaches
       the OTA output, which slews.
     - serious
     - C_bb at least 5 C_f, tones of 10 mV.
     - mix25 at every corner; the 20 mV variant (``make tone-level``,
       ``runs/mix25_tone20_*.txt``, on 09ab0f2) read the gain within
       0.01 dB, HR3 0.46 and 0.22 dB higher and HR5 0.62 dB lower and
       0.05 dB lower than with 10 mV at tt and ss_hot in the CI run of
       ad83904, within the case's 1 dB.
   * - DR10
     - At ss_cold x sits near 0.73 V, a PMOS switch there is off and
       complementary drive leaves both NMOS off for 70 to 90 ps.
     - serious
     - NMOS commutator switches alone, both-off and both-on under 40 ps,
       break before make.
     - driver_timing sign_gap_ps at every corner; mix25 at ss_cold and
       ff_cold.
   * - DR11
     - The drawn core had no DRC, LVS or extraction in sign-off.
     - serious
     - signoff/core.toml of kind analog, and the layout key in
       signoff/channel.toml.
     - ``signoff/core.toml``: DRC in KLayout and Magic, LVS and extraction.
   * - DR12
     - Offsets of 250, 500 and 750 kHz put HD2 and HD3 of the wanted tone on
       the rejection bins.
     - minor
     - LO + 750 kHz, 3 LO + 500 kHz, 5 LO + 250 kHz at first; the plan of
       R4-1 (bins 2, 5 and 3 of 5.12 us) keeps HD2 and HD3 of the wanted tone
       off the rejection bins too.
     - ``tests/test_post.py`` (wanted tone alone with 1 % HD2 and HD3 reads
       above 80 dB).
   * - DR13
     - Gain reaches 13 to 14 dB at ss_cold against 19 dB at ff_cold.
     - minor
     - nominal gain 20 dB, R_f of 1.6 kOhm.
     - mix25 and mix13 gain at every corner.
   * - DR14
     - The OTA input pair had 70 to 150 mV for its tail at ss_cold.
     - minor
     - PMOS lvt pair in its own n-well, 150 mV for the tail.
     - stability tail_margin_mv at every corner.
   * - DR15
     - A single replica's trip offset moves x and the OTA inputs by 4 to 6
       times itself.
     - minor
     - replica of four units' area, input range of 100 mV.
     - mix25 x_vcm_mv at every corner and in the mismatch run.
   * - DR16
     - .noise at 250 kHz would count R_bias's baseband noise, which the mixer
       never passes.
     - minor
     - front end at 25 MHz, baseband stage at baseband, combined with the
       code weights.
     - noise bench.
   * - DR17
     - Reset released while g is 0.3 V below vcm, and a failed operating
       point that silently became a transient one.
     - minor
     - start-up released at 1 us at every corner, every bench checks its
       operating point.
     - startup at every corner; ``mixdac.post oplog`` on every bench.
   * - DR18
     - CI came to 40 to 50 minutes on 8 cores.
     - minor
     - 0.5 us settle, short mix13, a channel near 350 transistors.
     - run times in the CI log.

A second reading of the plan, again without simulation, added two cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - At ff_cold x drives about 120 pF (C_bb + C_f), 53 ohm at 25 MHz but
       265 ohm at 5 MHz. The switched slice conductance N(t) g_ds acts on the
       common-mode ripple there and converts a 3 LO tone to baseband, about
       0.039 at a 5 MHz LO, which with the other terms leaves about 27 dB
       against 28 dB anywhere in the band. mix25 runs only at 25 MHz and the
       model used fixed per-code weights.
     - serious
     - slice conductance and the commutated C_bb belong in the lo_sweep
       model; a three-tone transistor run at a 5 MHz LO is recorded.
     - rows hr3_5m and hr5_5m (mix5 at ff_cold, at least 28 dB); the first
       run read 30.8 and 36.2 dB against 44.1 and 45.9 dB at 25 MHz
       (``runs/mix5_ff_cold.txt``), so the case holds in part. The model's
       lo_sweep carries N(t) g_ds against the commutated C_bb (row
       hr_band_model), and the planted slip that draws the slices' NMOS at
       0.15 um, which triples g_ds, takes it below 28 dB at 5 MHz.
   * - R2-2
     - The sequencer registers its outputs on clk and the channel resamples
       them on the same edge, while the code table changes them 2.5 ns after
       it. A real output that changes 0.4 ns after the edge against a local
       clock that arrives at 0.5 ns splits a code between two cycles, and a
       sign taken one cycle early is 45 degrees off at a 25 MHz LO. No row
       sees it, since the flow times the sequencer alone.
     - serious
     - the sequencer launches its 14 outputs on the falling edge, as the
       table does, and the flow bounds them with minimum and maximum output
       delays that cover the retiming flip-flops' setup, hold and clock
       delay.
     - the sequencer testbench samples every output 1 ns after each rising
       edge as well, where it must still hold the previous code (row
       sequencer_failures); the flow's SDC bounds the outputs with the
       retiming flip-flop's sampling window, 0 to 220 ps after the clock pin
       edge at tt and ss_cold (driver bench, runs at those corners), the
       code buffers' delay and 0.1 ns of clock offset (rows sequencer_setup
       and sequencer_hold).

The gate-bias bypass (a switch across R_bias, closed while reset is asserted,
with R_bias back at 100 kOhm and a reset input on the channel) was reviewed on
its own, with small ngspice decks of the self-bias and the switch at every
corner; the whole start-up bench was not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Switches of W = 1 um measure 12.7 kOhm at tt and 125 kOhm at ss_cold,
       above 1 MOhm below 1.4 V of supply. With reset released at the end
       of a 1 us ramp, g is 0.19 to 0.38 V below vcm and takes 21 to 27 us
       to come within 10 mV through 100 kOhm; meanwhile each enabled slice
       pushes 0.15 to 0.2 mA into x.
     - serious
     - switches of W = 20 um (about 6 kOhm at ss_cold by scaling).
     - startup at every corner (g against vcm).
   * - R3-2
     - vcm trails the supply: at ss_cold it is 0.722 V at the end of a 1 us
       ramp and 0.765 V 50 ns later, so g released at 1 us is 40 mV low and
       needs 14.6 us.
     - serious
     - the start-up bench ramps the supply in 0.5 us and releases reset at
       1 us, and the datasheet's reset must outlast the supply ramp.
     - startup at every corner.
   * - R3-3
     - The start-up script judged g against the mean of its own last 0.5 us,
       so a 6 us tail in a 3 us record read as settled (2.47 us at tt with g
       245 mV below vcm).
     - serious
     - g is judged against vcm, and a record still drifting at its end is
       refused.
     - ``tests/test_settle.py`` (a 0.28 V tail of 6 us in 3 us and a g that
       ends 30 mV off vcm must fail); startup at every corner.

A review of the channel as first built, with runs on the schematic core,
found four more cases, B1 to B4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The sign-off run held about 92 simulated microseconds, about 265
       core-minutes, or 130 minutes on a 2-core machine against CI's 120.
     - serious
     - shorter coherent records (3.2 us for mix25 and mix5, 1.25 us for
       mix13), device bypass, a start-up of 3 us with the gate-bias bypass,
       and the drawn core's fingers merged in simulation.
     - the CPU minutes that ``.ci/run`` prints for each configuration; 190.8
       in the clean-clone run of fcc9581, and 146.7 in the clean-clone run
       of cd4591d on an otherwise idle machine, with 8.5 us mixing records.
   * - B2
     - HR3 at 25 MHz at ss_hot was 36.2 dB, and 35.1 to 37.0 dB over 8
       mismatch seeds there, against 34 dB; extraction would take more.
     - serious
     - the core bench showed the code-12 weights 4 % below the code-5
       weights at ss_hot, set by the units' output conductance against the
       commutator's on-resistance; the commutator switches were doubled
       (design notes).
     - mix25 at every corner (39.2 dB worst, ss_hot, extracted core); the
       core row at tt, ss_hot and ff_cold; mix25 at ss_hot with 8 mismatch
       samples, run once (``runs/mix25_ss_hot_mismatch.txt``): HR3 38.9 to
       39.9 dB and HR5 39.5 to 41.5 dB.
   * - B3
     - x - vcm showed spikes of -80 and +50 mV at the sign edges at ss_hot,
       where the units' output conductance turns them into current.
     - minor
     - none beyond the commutator's break-before-make timing: a spike lasts
       about the both-off time (under 30 ps), and the core bench, which
       includes the commutator's charge and gap, reads 41.4 dB at ss_hot.
     - mix25 prints the peak of x - vcm within its window (``x_peak_mv``,
       34.5 to 67.5 mV over the locked corners in fcc9581); the core row.
   * - B4
     - R_bias of 10 kOhm against 50 ohm and C_ac (394 ohm at 6.78 MHz) adds
       noise at the 6.78 MHz channel, which the noise bench never read.
     - minor
     - the noise bench also runs the front end at 13.56 and 6.78 MHz and
       combines each with its own channel's code weights; R_bias's fix is
       open.
     - noise bench (``rbias_share_6m78`` 0.058 and ``nf_dsb_6m78_db``
       9.83 dB in fcc9581); pending (``rbias-noise``).

A review of the signed-off release read the netlists, the decks, the model and
the records, and ran transistor and model runs of its own at tt, ss_hot and
ff_cold. Its findings keep the names R4-1 to R4-8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The tones at LO + 937.5 kHz, 3 LO + 625 kHz and 5 LO + 312.5 kHz are
       evenly spaced, so 2 f3 - f1 and f1 + f5 - f3 land on the rejection
       bins; inverting the fifth-harmonic tone moved HR5 at tt by 1.9 dB.
     - serious
     - LO + 750 kHz, 3 LO - 875 kHz and 5 LO - 500 kHz on an 8 us window,
       whose second- and third-order products miss all three bins through
       every LO component up to the 15th (design notes, "Intermodulation on
       the rejection bins").
     - ``make accuracy`` (``runs/accuracy.txt``): each harmonic tone inverted
       in turn at tt and ss_hot moved its own bin by at most 0.12 dB at
       reltol 2.5e-4; ``tests/test_post.py``.
   * - R4-2
     - HR5 at tt settled near 47.1 to 47.5 dB as reltol or trtol tightened,
       against 46.0 dB at CI's setting.
     - serious
     - a convergence record sets CI's setting within 1 dB of the tightest,
       and the datasheet states each figure's spread.
     - ``make accuracy``: mix25 at reltol 1e-3, 5e-4, 2.5e-4 and 1.25e-4 and
       xtrtol 3.5, at tt and ss_hot, with time points and minutes; CI's
       default reltol lies within 0.53 dB of the tightest.
   * - R4-3
     - At word 1638 the sequence holds LO +- 97.7 kHz at -41.5 dBc, and an
       ideal staircase through the mix5 plan read 41.9 and 42.3 dB.
     - serious
     - every HR figure prints its plan's floor, the same plan through an
       ideal staircase placed where the benches' sequencer puts its first
       code; the plan was chosen for the highest floors at the ISM words and
       5 MHz; the datasheet tabulates the sequence's close-in spurs.
     - ``hr3_floor_db`` and ``hr5_floor_db`` of mix25 and mix5,
       ``hr_worst_floor_db`` of lo_sweep; ``tests/test_floor.py``;
       ``make spurs`` (``runs/spurs.md``).
   * - R4-4
     - The model was compared on gain alone; its HR missed the transistors'
       by -4.6 to +4.4 dB, and its parameter benches hold g and the outputs
       at ideal sources.
     - serious
     - mix13 and mix5 run the transistor deck and the model on one plan with
       one reader; the core bench clocks and supplies each copy as the
       channel does, and the model gained the gate's coupling to x, the
       units' gate delay, the charge that a sign edge hands between the
       inputs and the rf source (design notes, "The model's rejection at a
       25 MHz LO").
     - rows model_gain (mix13) and hr3_model_5m and hr5_model_5m (mix5 at
       ff_cold); ``make model-hr25`` (``runs/model_hr25.txt``): HR3 within
       0.7 dB at every corner, HR5 3.3 to 6.2 dB high; pending
       ``model-hr25``.
   * - R4-5
     - Weight compression was held at ff_cold alone, into an ideal short;
       at ss_hot it read 0.980 with the switch at 169 ohm.
     - serious
     - a weights bench into the baseband stage at every corner; each
       switch in a p-well of its own over a deep n-well with its body on
       its source, 120 um wide (design notes, "Commutator on-resistance from
       the body effect").
     - rows weight_compression (at least 0.99) and switch_on (at most
       60 ohm) at every corner; the driver-timing rows.
   * - R4-6
     - HR3 at a 5 MHz LO at ff_cold was 29.8 dB.
     - serious
     - part of the shortfall was a false operating point at ff_cold in every
       running-channel bench, which the operating point's initial conditions
       now remove (design notes, "Flip-flops at mid-supply in the ff_cold
       operating point").
     - row hr3_5m (32.2 dB in the clean-clone run of ad83904, against a
       34 dB target); three recorded baseband-side attempts; pending
       ``band-edge``.
   * - R4-7
     - The start-up bench held iref at 10 uA from t = 0 with no source
       impedance; the stability bench held the sign, so one OTA input
       carried the whole front end.
     - minor
     - iref from a bench reference on the ramping supply, a late-iref
       variant, and two half cores on the OTA inputs.
     - rows startup, ota_pm and cmfb_pm; ``make iref-late``
       (``runs/startup_iref_late.txt``).
   * - R4-8
     - The README's results came after the layout, with no source column;
       some limits were not listed, some figures named no run or were stale,
       a few sentences said what a person did, and the decks held a machine
       path.
     - minor
     - README and datasheet rewritten from the clean-clone run, the pending
       list extended, the decks without a ``.lib`` line.
     - ``signoff/pending``; this table.

A review of the landing that made the rejection figures trustworthy reran CI
on a clean clone, compared the model with the transistors at three corners,
and had one reader go through the band-edge plan. Its findings keep the names
R6-1 to R6-9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - The floor multiplied the ideal staircase by the tones and read the
       product unfiltered, so it measured the window's leakage of products
       near 2 LO that the channel never passes (word 2158: 37.1 and 36.0 dB
       against the model's HR5 of 53.8 dB).
     - serious
     - the floor passes the product through the baseband stage that the
       model fits at the same corner (deck benches fit it from their own run
       folder), and one reader fits the tones jointly with every product of
       the plan up to third order, for channel and floor alike.
     - ``tests/test_floor.py`` and ``tests/test_post.py`` (a strong tone
       near 2 LO that no longer moves a bin, the ideal model reading its own
       floor within 0.1 dB, garbled and short records); every HR figure's
       floor in the channel run.
   * - R6-2
     - No word of the band-wide sweep had its floor 20 dB past its figure;
       the worst (6.59 MHz, 36.4 dB) lay 0.7 dB from it.
     - serious
     - lo_sweep records 320 us a word.
     - row sweep_floor (at least 60 of 64 words with the floor at 48 dB or
       more); the band row read with the range that its floor allows.
   * - R6-3
     - The stagger and tone-level cases were judged on the old tone plan,
       and the stagger case's 0.3 dB lies under CI's solver error.
     - minor
     - both reran on the present plan and design, the staggered lines and
       mix25 itself at reltol 2.5e-4.
     - ``make stagger`` and ``make tone-level`` (``runs/``); the pending row
       ``stagger`` only while the figure moves beyond its case.
   * - R6-4
     - C_bb of 300 pF was refused because the start-up record ended while
       the common mode drifted.
     - serious
     - a reset precharge of the inputs (R6-6 to R6-8); C_bb of 300 pF a side.
     - row startup at every corner.
   * - R6-5
     - A larger C_bb raises the OTA's noise gain (1.47 to 2.38 at 750 kHz
       for 150 pF more at tt) and cuts the differential margin.
     - serious
     - long first-stage loads, whose flicker noise was 61 % of the stage's,
       smaller Miller capacitors, and the fixed loads at 45 % of each side's
       share of the tail (design notes, "The band edge at 38 dB").
     - ``make band-edge``; rows nf_dsb, ota_pm, cmfb_pm and power_25m.
   * - R6-6
     - A precharge from vcm is too weak, or drags vcm and leaves g off its
       bias at release.
     - serious
     - four replica units a side, on only in reset, hold inp and inn at the
       units' trip point, and open before the gate-bias bypass.
     - rows startup and precharge_order at every corner.
   * - R6-7
     - Holding bbp and bbn as well opens both OTA loops.
     - serious
     - only inp and inn are held, so the CMFB keeps the outputs at cm_ref.
     - row startup (the output common mode).
   * - R6-8
     - A late iref defeats the precharge.
     - minor
     - iref present before reset release is a condition of use.
     - ``make iref-late`` (``runs/startup_iref_late.txt``); the datasheet's
       operating conditions.
   * - R6-9
     - The model read HR5 at 25 MHz 2.0 to 3.3 dB high.
     - minor
     - the model's terms of the rejection-evidence work (gate coupling to
       x, sign-edge charge, source resistance).
     - ``make model-hr25`` (``runs/model_hr25.txt``); pending
       ``model-hr25``.
