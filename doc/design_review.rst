Design review
=============

The plan was reviewed before any design work by reading the specification,
the plan and the locked limits and working concrete cases through them with
arithmetic on the kit's model cards. No circuit was simulated in the review.
Each finding that held changed the plan. The table keeps the failing case,
its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Any '1' at any corner with a 0.5 mA driver tail and drains 25 to
       50 mV below vdd gives at most 33 to 40 mVpp at the port, and the
       tank swing switches a bare pair hard.
     - high
     - Driver sized from the port amplitude, about 0.9 mA of tail with
       drain resistors near 400 ohm, kept linear by a capacitive tap.
     - tx bench, vpp_mv at every corner and the printed line PSD estimate
   * - Start-up sized at ss_cold. At a fixed tail current gm falls when
       hot, so the margin against 2.0 mS of loss falls to about 1.3 at
       ff_hot, and lower with hot wcs resistors.
     - high
     - Pair sized for at least 6 mS per device at every corner, by width
       for 7.5 mS at ff_hot.
     - startup bench, margin at every corner, and the slow hot wcs
       crossing run
   * - ff with wcs resistors at 85 C and 0.45 ns of enable gives a decay
       time constant of 0.12 ns and a 10% width near 0.72 ns.
     - medium
     - Enable time of 0.52 ns at least at the fastest corner and 0.7 ns
       at most at the slowest, from the shaper delay chain.
     - tx bench, width_ns at every corner, and the fast hot wcs crossing
   * - Bits 2 and 3 of the pattern with slots cut at the rising clock
       edge. The '0' slot holds the tail of the '1' and reads 18 to 28 dB
       below it. A run ending at 50 ns truncates the last '1'.
     - high
     - Slots run from each launching falling edge to the next. The run
       lasts 52 ns. The residual at the rising edge is printed.
     - tx bench, extinction_db and ringing_db, and the measurement test
       of a '1' followed by a '0'
   * - A model fitted with frequency, decay, amplitude and leakage alone
       starts at its peak and reads 3.5 to 4.5 dB low in energy and 6.6 to
       8.5 dB low in PSD.
     - medium
     - The model also takes the growth time constant and the enable time,
       and is compared on the envelope integral as well as on energy.
     - model bench, energy_error_db and integral_error_db at every corner,
       and the agreement test of a model 2 dB off
   * - The fall of e at ss_cold with eb made by one inverter from e leaves
       both steering switches off for 20 to 40 ps, and the tail drain falls
       into triode.
     - medium
     - Make-before-break drive of e and eb from cross-sensing gates, and
       a 600 fF hold cap on the tail drain.
     - shaper bench overlap_ps (signoff sim and the crossing runs), and
       tail_min_v printed by the tx bench
   * - A = 32 mV with W = 1.0 ns. The start kick sets the shape factor near
       0.5, so the line PSD reads about -40.7 dBm/MHz.
     - medium
     - Shape factor budgeted at 0.5, A times W kept below 27 mV ns at the
       highest-energy corner.
     - tx bench line PSD estimate, and the model bench's psd_peak row,
       open at ff_hot
   * - Cold with bcs resistors. The damper falls to about 6.8 ohm and the
       tank loss to about 1.6 mS, so a driver that just meets the amplitude
       row hot with wcs resistors gives 1.44 times the swing and breaks the
       PSD limit. The sign-off corners pair cold with wcs and hot with bcs
       and never show it.
     - medium
     - Loss budgeted over 12 to 19 ohm. Amplitude and line PSD run at both
       crossings with the sign-off corners. A hot tail whose current rises
       with temperature, shorter dampers and an earlier fall of eb hold
       both.
     - own rows amplitude_hot_wcs and line_psd_cold_bcs of the signoff
       configuration, met after a second attempt, and the crossing
       runs of the datasheet

Review of the launch change
---------------------------

The change of the pulse launch (e as a window that opens a period early, eb
alone starting and ending the pulse, a temperature reference for half of each
tail) was not reviewed by a separate reader before it was built. Its failing
cases were found by simulating each candidate at the sign-off corners and the
crossings, in scratch decks that drive e and eb from ideal sources and in the
whole transmitter, and the design note Pulse energy over corners keeps the runs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The end of the enable returns the tail current to tp in one step, a
       kick of I_tail sqrt(L/C) whose phase follows t_en times fc. Moving
       t_en from 0.26 to 0.30 ns at tt moved the amplitude from 39 to 61
       mVpp with ideal e and eb.
     - high
     - A weak eb pull-up returns the current over one to two periods, so
       the end adds no kick of its own.
     - tx bench amplitude at every corner and crossing, shaper bench
       eb_rise_ps
   * - e rising coupled the pair source up by about 0.4 V through the run
       switch, so a pulse launched by e started late and small. Leads of
       30 to 60 ps cut the amplitude by 13 to 26% against 100 to 150 ps.
     - medium
     - eb falls four gates after e rises (lead of 160 to 350 ps over
       corners).
     - shaper bench lead_ps at every corner
   * - A faster eb fall (a stronger pull-down) made the kick larger at the
       fast corners than at the slow ones, 24 ps against 44 ps at ff_hot and
       ss_cold, and the fast corners carried 1 to 2 dB more energy.
     - medium
     - A 290 ohm rppd in the pull-down's source makes the fall an R C edge
       of 120 to 135 ps at every sign-off corner.
     - shaper bench eb_fall_ps, tx bench energy spread over corners
   * - With no hold cap, the fast fall of eb pulled the tail drain to 0.05
       V at ss_cold, into the mirror's triode region.
     - medium
     - A 220 fF hold cap, small enough not to ground the pair source at
       twice the carrier. The least tail-drain voltage is still 0.15 V at
       ss_cold, in the gap at the end of the enable where e falls before
       eb is fully up.
     - tail_min_v printed by the tx bench, listed in the datasheet
   * - A tail reference from delta vgs over rppd (Widlar) failed to find an
       operating point at ss, -40 C, bcs in one sizing, and the whole
       transmitter failed the same way at ss_cold in two other sizings.
     - high
     - The reference uses the rsil sense over rppd instead, and every
       configuration runs with rshunt = 1e12, which gave a solution in
       every case tried.
     - every signoff run, where a failed run fails
   * - The fast corners carry more pulse integral than the slow ones. The
       line PSD estimate reads -40.46 dBm/MHz at ff, 1.32 V, -40 C, bcs,
       against -41.3.
     - high
     - None found in three attempts and a search over six sizes. The row
       stays open with its best figure.
     - own row line_psd_cold_bcs and the two mismatch rows, in
       the open items

Review of the landed design
---------------------------

These cases were found by simulating the first landed design, or by reading
it with arithmetic where the table says so, and were then worked through the
present design.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The core's MOS at pre_layout=0, as signoff simulates an extracted
       netlist: the first tank resonated at 9.29 GHz against 8.16 GHz, with
       13 fF of tank capacitor left to remove.
     - high
     - Pair from 70 to 50 um, a real tank capacitor, short and narrow tank
       wiring (32 fF a node extracted), and a trim of the tank capacitor on
       the extracted core (42 to 31 fF), which puts fc at 7.97 to 8.05 GHz.
       The extracted netlist with its fingers merged at pre_layout=1 reads
       8.23 to 8.32 GHz (case 19 below).
     - centre_frequency on the extracted core, make merged-view
   * - 15 fF more on each tank node and 6 fF more on e and eb left the first
       design at 34.7 to 39.2 mVpp.
     - high
     - The launch change and the temperature reference. With the wire
       estimates doubled the present design holds 43.7 mVpp or more on the
       schematic, and the extraction replaced the estimates.
     - make sensitivity-wires, amplitude rows on the extracted core
   * - A longer stream with long runs at the fast cold crossing read -41.28
       dBm/MHz.
     - high
     - Not fixed. The present design reads -40.39 dBm/MHz there on the
       extracted core, with pulses after the run of zeros 0.46 dB weaker.
     - make long, line PSD rows in the open items
   * - Upper band edge estimate of 10.01 to 10.03 GHz at ff_hot and an
       energy spread of 3.84 dB.
     - medium
     - Fixed by the launch change: the band estimate lies within 6.77 to
       9.43 GHz over the corners and crossings on the extracted core, and
       the energy spread over the sign-off corners is 1.06 dB.
     - band_low and band_high rows of the model bench, energy spread
       printed by signoff (the small tank capacitor fault served here until
       the tank capacitor was re-centred smaller)
   * - One of ten tt mismatch samples at 39.7 mVpp, and a line PSD estimate
       that moved by 1.6 dB over the samples.
     - medium
     - Own rows for amplitude and line PSD under ten samples at ff_hot and
       at the fast cold crossing. Amplitude holds 62.2 mVpp or more. The
       line PSD estimate moves by 0.7 dB over the samples and misses -41.3.
     - amplitude_mismatch and line_psd_mismatch rows
   * - Read: each ohm in series with a damper costs 0.3 to 0.5 dB at
       ff_hot, and the extraction holds no resistance.
     - medium
     - The layout's vias add 0.62 ohm to each damper by hand. A scratch run
       with the dampers longer by that much moved the amplitude by -0.2 dB
       at ff_hot. The start-up row now runs on the resistive extraction
       (case 20 below).
     - startup_margin_core on the "rc" view, make core-rc
   * - Read: 1 mV between the bias diode's source and a tail's source moves
       the pulse by 0.2 to 0.3 dB.
     - medium
     - Each mirror's sources meet vss at one point on a column beside its
       diode, and no other current flows on that column. Not simulated,
       because the extraction holds no resistance.
     - layout note, LVS of the drawn core
   * - Read: the benches loaded the port with 100 ohm alone.
     - medium
     - 105 fF of pad and routing on each port in every bench, estimated
       from the kit's bondpad and Metal5.
     - every tx, power and startup run
   * - Passives against transistors: ff with wcs passives at 1.32 V, 85 C
       gave 35.1 to 38.9 mVpp, ss with bcs passives at 1.08 V, -40 C a line
       PSD estimate of -40.45 dBm/MHz and fc of 8.48 GHz.
     - high
     - The temperature reference and the launch change. On the extracted
       core these crossings read 60.9 mVpp and 7.79 GHz, and 50.8 mVpp,
       -40.92 dBm/MHz and 8.21 GHz.
     - make passives, recorded in the datasheet

Review of the model landing
---------------------------

These cases were found by reading the landed model and by running its model
and tx benches at the sign-off corners and at the fast cold condition. They
were then worked through the present model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 15. The model bench at ss_cold read a peak PSD of -41.44 dBm/MHz and met
       the PSD row, while the line PSD estimate of the transistor pulses
       read -40.47. Its envelope integral was 1.31 dB low against an energy
       error of 0.87 dB. The held core was driven with the shaper's tt
       edges at every corner, and the model's growth ended at eb's
       mid-rail while the transistors grew on through eb's 276 ps rise.
     - high
     - The held core takes the shaper's edges at the same corner from the
       shaper run and gives the decay. The enable is read from the
       transistor pulse of the short run, where its tail traced back at
       that decay meets the growth. At ss_cold the model now reads
       -40.54 dBm/MHz, 0.07 dB below the transistor estimate.
     - model_integral_agreement (at most 1.5 dB) and model_psd_gap (at most
       0.3 dB) at every corner
   * - Case 16. The PSD row was judged only at the sign-off corners. The model at
       fast devices, 1.32 V, -40 C with bcs passives read -40.05 dBm/MHz,
       above every sign-off corner.
     - high
     - An own model row at that condition, and the gap row there as well,
       so that the model cannot pass it by reading low.
     - psd_peak_cold_bcs (-40.74 dBm/MHz) and model_psd_gap_cold_bcs
       (0.301 dB), both missed and listed in the open items
   * - Case 17. With one gain on every pulse, the amplitude rows allowed at
       most -1.60 dB and the model's PSD at the fast cold condition needed at
       least -1.25 dB, a window of 0.35 dB that mismatch closed. The slow
       pulse held nearly all its amplitude 90 ps before its enable ended and
       then added integral only.
     - high
     - The pulse end and supply compensation of the design note of that
       name: a bias branch that takes more current at high supply and fast
       process, an e window that ends with eb, an R C rise of eb, lower tank
       loss and lighter tails. The window grew by about 2.4 dB in scratch
       runs, and every PSD and amplitude row is met (SCUPL datasheet, What
       changed and why).
     - the amplitude, PSD and mismatch rows of signoff/scupl.toml, make
       crossings, make passives
   * - Case 18. The kit's statistical model draws the rsil and rppd sheet
       resistances apart (sigma 4.67% and 3.3%), while its corners move
       them together, so the rsil over rppd ratio that sets half of each
       tail has a sigma near 5.7% that no corner shows.
     - medium
     - Two skew corners in the passives crossings, rsil wcs with rppd bcs
       at ff, 1.32 V, -40 C and the reverse at ss, 1.08 V, 85 C, set by a
       corner parameter on the kit's rppd sheet resistance. Every row of
       the specification holds at both, with 46.7 mVpp least. The line PSD
       estimate reads -39.61 dBm/MHz at the fast one and is listed in the
       open items.
     - make passives, with the resistors bench that reads back both
       resistors at each corner
   * - Case 19. The extracted netlist with split fingers at pre_layout=1
       counts the outer fringe twice, because that term does not depend on
       pre_layout. One 50 um pair device has 26.5 fF of gate-drain
       capacitance merged at pre_layout=1 and 36.3 fF split at
       pre_layout=1.
     - medium
     - The extracted fingers are merged back into multi-finger devices at
       pre_layout=1, the view the kit was characterised for. It reads fc
       8.23 to 8.32 GHz at tt, ss_cold and ff_hot against 7.97 to 8.05 GHz
       on the sign-off view. The split view at pre_layout=1 is no longer
       run. Which view silicon follows stays open.
     - make merged-view, the merge's pytest cases, fc_gate_model_view in
       the open items
   * - Case 20. The startup bench on the core extracted with wire
       resistance reads a tank loss 9 to 14% higher than with capacitance
       alone and start-up margins of 2.19 to 2.35, and the tx bench on that
       view did not finish within 30 minutes.
     - medium
     - The core's start-up row runs on the "rc" view (2.19 to 2.35). A
       target outside CI runs tx on that view, about 33 minutes a run. At
       ss_cold it reads 43.0 mVpp and at the fast cold crossing 56.5 mVpp
       and widths down to 0.777 ns, 1.0 to 1.5 dB and 0.07 to 0.12 ns
       below the "c" view, with line PSD estimates of -42.11 and -42.91 dBm/MHz. The
       main rows stay on the "c" view, and the gap is in the open items.
     - startup_margin_core of signoff/scupl_core.toml on the "rc" view,
       make core-rc
   * - Case 21. The open items held that signoff cannot judge the figures
       of the own LU.b and wide-metal spacing checks as rows. A command
       bench with no_corners and no cell is accepted in a configuration of
       kind models.
     - medium
     - Rows latchup_violations and wide_spacing_violations, at most 0, on
       a command bench that runs the own checks on the built GDS, in
       signoff/scupl.toml. Kind analog refuses a command bench without a
       cell, so the rows are not in the core's own configuration. Both read
       0 on the drawn core.
     - the two rows in signoff run of signoff/scupl.toml

Review of the pulse-end change
------------------------------

The pulse-end change was reviewed once it had been simulated, not before, by
working cases through the design at the state before the last 5% came off the
pair tail. The review ran DC operating points of the bias network at 16
conditions, tx at the rsil-low skew corner, at the slow hot crossing with one
mismatch sample and on the view with wire resistance, and read the running
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The targets on the view with wire resistance and on the merged-finger
       view stopped with an unknown subcircuit, because their configurations
       did not list the new bias block.
     - medium
     - Both configurations list scupl_bias.
     - make core-rc and make merged-view, recorded in the datasheet
   * - The pulses depend on how long the circuit has run. At ff, 1.32 V,
       -40 C, bcs the first pulse after the operating point reads 53.9 mVpp
       and the settled ones 49.2 to 49.6 mVpp. The shaper's filtered starve
       node drifts by 8 mV and the enable by 14 ps over 30 ns. The model is
       fitted to the first '1' of its short run.
     - medium
     - Not fixed. A filter of 2 kohm varied the pulses more and three times
       the filter capacitor moved the drift to a slower one (scratch runs).
       The model fitted to the first, strongest pulse reads 0.3 dB above the
       transistors' line estimate at that condition, so its PSD errs high.
     - psd_gap rows of the model, start_drift in the open items
   * - The temperature reference no longer runs at the bias diode's current
       density after the diode was halved, so 13 to 30 mV of gate-voltage
       difference stands against a sense drop of 40 to 100 mV, and its
       mismatch counts about 1.2 to 1.6 times more.
     - low
     - Not fixed in this change. The comment beside the reference says so.
     - the PSD mismatch rows, reference_density in the open items
   * - No row judges amplitude under mismatch at the slow hot crossing, where
       the nominal amplitude is now the least (44.4 mVpp). One tt mismatch
       sample run there read 41.8 to 42.5 mVpp.
     - low
     - A ten-sample run at that crossing and at ss_cold, outside CI.
     - recorded in the datasheet, Figures at the sign-off corners
   * - The documents described the previous design.
     - low
     - Datasheet, open items and comments rewritten from the last sign-off
       run.
     - this landing's documents


Review of the landed pulse-end design
-------------------------------------

These cases come from runs made on the landed pulse-end design, outside the
project, and are the plan's cases 32 to 34. Each was worked through the design
as it stood, and the fix was then simulated on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 32. Ten fixed-seed samples of the tx bench at slow devices,
       1.08 V, 85 C, wcs read a least amplitude of 39.89 mVpp (mean 42.0,
       sigma 3.5%), below the specification's 40 mVpp, and no row held it.
       Half of each tail came from a reference whose 6u/0.5u devices ran
       at a lower current density than the bias diode.
     - high
     - The reference nmos runs at the bias diode's current per finger, its
       pmos mirror has four times the area, and the reference diode and
       the reference parts of both tails are 1.5 um long. The driver takes
       a larger share of the tail current, which lifts the slow hot
       amplitude more than the fast cold line. Sensitivities per device
       and the figures before and after are in the design note Tail
       matching. The bias diode then moved to the mirrors' 1.5 um, with a
       short diode of its own in the shaper, and the reference nmos to a
       third of the diode's current density, which holds the hot tails
       against the cold ones (design notes Tail matching and Starved stage
       on the long bias diode). The tail sigma is within 1.5% at both
       conditions.
     - amplitude_mismatch_slow_hot (ten samples on the short deck), the
       tails bench's sigma rows at the slow hot and fast cold conditions,
       line_psd_mismatch_cold_bcs
   * - Case 33. The bits 01010 on the core extracted with wire resistance
       read 37.1 to 37.7 mVpp at ss_cold and 39.5 to 39.6 at the slow
       corner taken hot, against 44.7 to 45.0 and 42.2 to 42.3 on the
       capacitance-only view. The layout printed 0.62 ohm of vias beside
       each damper and 1.55 ohm from the risers to the plates.
     - high
     - Runs that keep the wire resistance of one group of nets at a time put
       the loss in the tank's wiring (1.6 dB at ss_cold, 2.0 dB hot), with
       the switch gates, the pair source and the tails at 0.1 dB or less.
       The extraction with resistance also drops the kit's resistor head
       resistance, which explains why the views differed less when hot.
       Each tank node is now a via stack beside the pair with the taps over
       it, at most 0.3 ohm of wiring a side by the layout's own count, and
       the tank capacitor was re-centred from 4.25 to 3.76 um. On the
       present layout the views agree within 0.35 dB at ss_cold but differ
       by 0.96 dB hot and 1.71 dB at the fast cold condition, with the loss
       still in the tank nets.
     - the printed tank wiring and its pytest case, make core-rc with its
       amplitude row at ss_cold, at the slow corner taken hot and at the
       fast cold condition, core_wire_resistance in the open items
   * - Case 34. A clean clone took 27 min 50 s, of which 30 of the 35 tx
       runs of the 52 ns pattern were mismatch samples, leaving no room for
       the trim and BPSK rows.
     - medium
     - The own mismatch rows run on a short deck of the pattern's first ten
       bits, which reads the same pulses as the tx bench. The short deck
       reads the line PSD 0.13 to 0.18 dB high at the fast corners and the
       amplitude 0.02 to 0.12 dB high at the slow ones, since the pulses
       drift over the pattern (start_drift in the open items). The locked
       extinction mismatch row stays on the tx bench. The transistors are
       now drawn in wider fingers, which took the extracted core from 383
       to 236 devices, and make test runs pytest and the core's
       configuration beside the main one (design note Run time of the
       transistor benches).
     - the clean-clone run time in the datasheet, What changed and why,
       ci_time in the open items
   * - Case 35. The documents gave ibias as 100 uA against about 107 uA in
       every bench, named no current tolerance, ground path or power-up
       settling, and misnamed the highest-energy condition.
     - medium
     - Documents corrected, circuit unchanged.
     - datasheet Ports, Operation and Model
