Design review
=============

The plan of the macro was reviewed before any circuit was drawn up, by readers who had no part in it
and were given only the specification and the plan. They worked concrete cases through it and
reported faults that they could show. A second review of the same plan added the cases R1 to R5.
Each row gives the failing case, its severity, what was changed, and the test or run that covers it
now. "Pending" means that the part which covers the case is not built yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A write captured at the edge that first samples PD high never reaches the cells, because the
       same edge turns the header off before the wordline rises.
     - serious
     - That edge only drops READY. CLAMP, ISO_B and the header follow one edge later, and the
       periphery clock CLKP comes from a kit clock gate whose latch held READY high before the edge,
       so the access completes.
     - powerdown bench (wake_read: the first read after READY is the word written on the PD edge);
       sequencer bench (access on the PD edge)
   * - DR2
     - Three planted faults could not fail their rows: the split rows have no floor, WAKE 0 and 1
       gave the same count, and a finger swap passes LVS.
     - serious
     - The skew fault aims at offset_mean_tt. The READY-early fault aims at sequencer_bench, which
       runs every WAKE code, and WAKE now counts WAKE + 1 edges. The bitcell or replica fault and
       the layout fault need the model and the drawn core.
     - faults check (two entries); the other two are pending
   * - DR3
     - A PD that falls just before an edge leaves the periphery 1.6 ns to settle before READY.
     - serious
     - PD may change at most 2 ns after a rising edge. The bench releases it exactly then, and the
       wake rows are stated at WAKE = 0.
     - powerdown bench, wake_time and wake_bitlines at every corner
   * - DR4
     - An amplifier that never resolves walks the bisection to the end of its bracket and reports a
       plausible offset with zero sigma.
     - moderate
     - Both ends of a 160 mV bracket are simulated first and must decide opposite ways with the
       outputs 0.8 VDD apart, every step is checked the same way, and the log is parsed and checked
       in Python.
     - tests/test_offset.py (SAE held low, offset outside the bracket, missing, short and garbled
       logs)
   * - DR5
     - Cells never written sit at their switching point after the operating point and draw tens of
       microamperes each in power-down.
     - moderate
     - The powerdown bench writes all 16 words before power-down and reads all 16 back.
     - powerdown bench, powerdown_current and powerdown_data
   * - DR6
     - CLK to Q through flops, decoder, isolation cell and output latch sums to 4.4 to 5.1 ns at
       ss_cold.
     - serious
     - Inputs pass kit latches that are transparent while the clock is low, so the decode settles
       before the edge, and the output latch is a NAND set-reset latch on VDD with no separate
       isolation cell.
     - pattern bench, access_time at ss_cold
   * - DR7
     - The powerdown bench would have to simulate microseconds of VDDP decay.
     - serious
     - The clock stops during power-down, VDDP is discharged by a bench-only nfet (R3), and the
       clock then runs for ten cycles to measure the current. CI is held to 100 CPU minutes.
     - CPU time of each bench from the CI run, in the README
   * - DR8
     - Four to six clocked flops in power-down take the current to 27 to 33 uA against 30 uA, and
       skew pfets on VDD would leak into the gated periphery.
     - serious
     - No sequencer register is clocked in power-down: only the latches of its two kit clock gates
       see CLK. The skew pfets have gate and source on VDDP.
     - powerdown bench, powerdown_current at ff_hot
   * - DR9
     - With 8 mV of sigma the ff_hot spec and the aged improvement sat within one standard error of
       their limits.
     - serious
     - The latch pair was first sized from a Pelgrom coefficient, and the kit's own draw showed
       that sizing to be optimistic (L5). Mdown now has two 4 um by 0.5 um fingers a side, which the
       kit draws at 2.63 mV a finger; Mdown carries 98% of the offset variance, so Mup's size does
       not set the sigma. The built-in offset sits near -22 mV at tt.
     - offset bench, 40 samples at every corner; aged bench
   * - DR10
     - The model's own error had to stay under 0.5 mV for the 3 mV agreement to hold.
     - moderate
     - Sigma is held near 6 mV; the model takes its capacitances and Vov from block simulations.
     - pending (the model is not built yet)
   * - DR11
     - The kit's fs and sf sections were read the wrong way round, so the write and read-disturb
       corners stressed nothing.
     - serious
     - The corners are fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf, 1.98 V, 125 C), named after the
       kit's sections.
     - the corner list of the locked limits; every macro bench runs at both
   * - DR12
     - Independent draws for the skewed and balanced slices added about 8 points of noise to the
       aged improvement.
     - serious
     - Each sample copies every device's delvto from the skewed slice to its twin in the balanced
       slice, matched by terminal nets, before the aging is added.
     - tests/test_aging.py; the aged bench checks the copy on every sample
   * - DR13
     - With one SAE on tail and pass gates, the latch nodes hang on the bitlines while the tail
       conducts, which cuts the skew ratio and pulls the bitlines down.
     - moderate
     - SAISO, an earlier tap of the replica chain, turns the pass gates off, and SAE follows two
       stages later. SAISO also falls only after SAE has fallen. The first landing checked this at
       the 50% crossings only, which left the pass gates conducting into regeneration (L4).
     - pattern bench, row isolation_first (SAE at 0.2 VDD after SAISO at 0.8 VDD) at every corner
   * - DR14
     - Setting delvto instead of adding to it erases the mismatch draw, and aging one finger gives
       half the shift.
     - moderate
     - The aging adds to the delvto of every finger found by terminals, and the command reads each
       one back.
     - tests/test_aging.py (finger count, each finger at its value plus 30 mV)
   * - R1
     - The split rows measured the bitlines at SAE, after the amplifier had been cut off, so they
       counted swing that the latch never sees.
     - serious
     - split_mv is the smaller of the bitline split at SAE and the correctly signed SAOUT - SAOUTB
       as SAE passes a fifth of VDD, just before the tail conducts.
     - pattern bench, split rows and the split-over-spec goals
   * - R2
     - An access held on the pins during wake-up is not accepted, yet READY released the wordline in
       mid-cycle and overwrote a word.
     - serious
     - The periphery clock CLKP is CLK through a kit clock gate on READY, whose latch is transparent
       only while CLK is low. No CLKP pulse follows the edge at which READY rises, and the access on
       the PD edge still gets its pulse.
     - powerdown bench, which holds EN = WE = 1 writing zeros to word 9 through power-down and
       wake-up; powerdown_data
   * - R3
     - At the cold corners VDDP leaks away in milliseconds, so the wake-up started from a charged
       periphery and the wake rows passed with any header.
     - serious
     - A bench-only nfet discharges VDDP while the clock is stopped. It is off before the
       power-down current is measured, and VDDP then settles where leakage holds it.
     - own row wake_from_discharged (VDDP below 200 mV at release) at tt, ss_cold, fs_cold and
       sf_hot; at ff_hot leakage holds VDDP near 0.55 V, as it does in silicon
   * - R4
     - In a write the pass gates stayed on, so SAOUT followed the written bitline toward a pmos
       threshold and could flip Q, which must hold until the next read.
     - moderate
     - SAISO is held high from the start of every write (WISO, ahead of the write pulse), and the
       output latch captures only while SAE is high, which never happens in a write.
     - own row output_hold: Q checked through the writes of opposite data after a read
   * - R5
     - Checkerboard words depend only on A[0], so a decoder gate missing an address bit is invisible.
     - moderate
     - The powerdown bench writes {~A, A, ~A, A} to word A and reads all 16 words back.
     - powerdown bench, powerdown_data

Review of the first landing
---------------------------

The as-built first macro was reviewed from its netlists, its benches and short runs at tt, ff_hot
and three crossings. Its cases, and what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The offset, balanced and aged benches drove SAE from a buffer that loaded two tails, so their
       SAE rose four times faster than the macro's; that moved the skewed mean by 4 to 5 mV and the
       aged improvement by 7 points.
     - serious
     - Each slice is driven through a copy of the replica column, loaded with copies of every gate
       and wire that SAISO and SAE carry in the macro (design notes, "Offset benches with an SAE edge
       four times the macro's").
     - the slice and macro SAE edge and SAISO lag rows and their matching goals (within 10%) at
       every corner; the offset rows at every corner
   * - L2
     - The 60 mV stretch and a 30% aged improvement could not both be met at a 5.7 mV sigma, and one
       unit skew device moved the tt mean by about 9 mV.
     - serious
     - Mdown enlarged to two 4 um by 0.5 um fingers a side, found by a per-device sensitivity run to
       carry 98% of the variance; three attempts are recorded in the design notes with the row that
       binds.
     - offset rows at every corner, the aged rows, and the attempts in the design notes
   * - L3
     - The passive corners changed nothing, because every estimated wire load was a fixed
       capacitor.
     - moderate
     - The estimated wire loads scale with the kit's capacitance corner (sw_fox_cap); the extracted
       core's capacitances stay fixed, as the corners document says.
     - the corners document, where ff_hot with high passives is slower than ff_hot
   * - L4
     - isolation_first compared 50% crossings; when SAE passed 0.2 VDD, SAISO was only at 0.80 V
       (tt) or 0.76 V (ff_hot), so the pass gates conducted for about 70 ps of regeneration, which
       DR13 says cannot happen (0.3 mV on the mean).
     - moderate
     - The row now measures SAE at 0.2 VDD after SAISO at 0.8 VDD, and is met by a faster SAISO: the
       replica's detector pull-down grew from 0.65 to 2 um and its SAISO driver from 4 to 10 um, at no
       cost in access time.
     - pattern bench, row isolation_first at every corner; the offset benches print the same lead
   * - L5
     - The sizing comments and the sigma budget took the Pelgrom coefficient for the kit's draw; a
       2 um by 0.3 um finger draws 5.45 to 6.4 mV, not 4.3 mV.
     - minor
     - A draw bench gives the kit's sigma for each device size used, and every sizing comment
       quotes it.
     - characterise/draw.toml and characterise/sensitivity.toml, run by hand; the sizing comments
       in the cells
   * - L6
     - make corners and make mc did less than the specification types.
     - minor
     - make corners runs the pattern and powerdown benches at the eight ss and ff crossings, fs_cold,
       sf_hot and the two passive crossings, and prints one table with a pass or miss for each row;
       make mc gives mean, sigma, spec and the 90% interval of sigma for both amplifiers at every
       corner from 200 samples.
     - tests/test_corners.py and tests/test_offset_report.py; the corners document and the README's
       make mc table

Review of the drawn core
------------------------

The drawn column pair of commit 58a5af7 was reviewed from the layout script, the extracted netlists,
the pictures and nominal runs of the offset benches at tt (mismatch off, scripts/nominal_offset.py),
with Magic extractions of variants of the drawing. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The drawn skewed amplifier's built-in offset is -19.9 mV at tt against -22.4 mV on the
       schematic. The earlier agreement was a cancellation: a SAISO asymmetry of the old bridges
       (-1.4 mV) hid the dilution of the skew by 8.5 fF of wiring on each node.
     - serious
     - No retune: the offset spec, the split rows and the aged improvement hold with margin on the
       extracted core. The figures were replaced from the CI run of the drawn core as it now is,
       and the model takes its skew ratio from the drawn cell.
     - offset and aged rows at every corner; the model bench's skew ratio
   * - C2
     - The benches read amplifier 0 only, and amplifier 1 had -0.70 mV of its own: the met4 line
       joining SAISO ran up the BL edge, over BL1's turn (BL1 0.219 fF to SAISO, BLB1 0.072 fF).
     - moderate
     - SAISO joins at the BLB edge and SAE at the BL edge; amplifier 1 reads -0.08 mV, as the
       schematic does. The benches still measure amplifier 0 only.
     - nominal runs at tt with the measures on OUT1 and OUTB1 (design notes); not in CI
   * - C3
     - About 1.7 mV of the skew is SAISO's 0.031 fF of extra coupling to SAOUT, where the skew
       devices' li rows run just below the pass gates' SAISO pad: a kick at isolation, not junction
       load.
     - moderate
     - None in this landing; it is part of the drawn skew and follows the isolation timing, which
       the isolation_first row holds.
     - offset rows at every corner; design notes
   * - C4
     - TAIL and the Mup source ran on one 0.17 um li column, about 200 ohm from the tail to the far
       Mdown row at a 0.58 mA peak, which a capacitance-only extraction cannot show.
     - moderate
     - Both columns are strapped on met1, an mcon every 0.5 um.
     - DRC and LVS of both cells; no resistance extraction was run
   * - C5
     - Column 1's bitlines pass amplifier 0 stacked, BL1 on met3 under BLB1 on met4, coupled by
       1.04 fF where BL0 and BLB0 share 0.26 fF.
     - moderate
     - None in this landing. The split rows take the smallest split over all 16 columns, so a
       column-1 loss shows there.
     - split rows at every corner (pattern bench)
   * - C6
     - The met4 supply straps lie over one latch node's outer trunk each, and the script's comment
       called them mirrored.
     - minor
     - Both are AC ground and the nodes' totals agree to 0.005 fF; the comment says so now.
     - the extracted netlists
   * - C7
     - The bitline jogs couple unequally to the latch nodes and to SAISO (BL0 0.047 fF, BLB0
       0.122 fF to SAISO).
     - minor
     - None; amplifier 0 of the balanced cell keeps +0.39 mV against the schematic's -0.08 mV at
       tt, the residual of the drawing.
     - nominal runs in the design notes; the balanced rows
   * - C8
     - The farthest diffusion is 12.2 um from a substrate tap (the kit's latch-up rule allows
       15 um), and it is the offset-critical Mdown row.
     - minor
     - None needed.
     - DRC of both cells
   * - C9
     - The README and the notes gave node capacitances and skewed offsets of an earlier drawing.
     - minor
     - Both were written again from the CI run of the drawing as it now is.
     - README; design notes
   * - C10
     - The down1 and up1 rows sit 0.36 and 0.29 um from the well edge, and the well proximity
       shift is not modelled.
     - minor
     - None; each side has one finger in each row, so it adds no offset.
     - the cross-quad in the layout script

Review of the model plan
------------------------

The plan of the offset and read-failure model, its bench and its fault was reviewed from the
specification and the plan alone, by a reader who worked small decks of the kit's devices through
it. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The planned fault, the bitcell's pull-down and pass-gate widths swapped, leaves a cell that
       still holds its 0 in a read (Q rises to 0.49 V) with its read current 0.35% lower, so no row
       of the model can catch it.
     - serious
     - The fault is now the pass gate on BL wired to QB instead of Q, a wrong node name. The cell
       then leaves BL at VDD, the model bench's cell current falls to nothing, and the model's split
       with it.
     - faults check: bitcell_pass_gate_node fails model_split_over_spec_tt
   * - M2
     - The noise total was not named: ngspice's integrated input noise diverges with the band,
       its output noise does not.
     - serious
     - The estimate is the output noise on the two latch nodes, integrated from 1 kHz to 100 GHz
       and divided by the gain from BL (0.45 mV at tt, against 0.45 mV for sqrt(2kT/C) of the
       nodes). It includes the bench's 20 kohm bitline source and leaves out the regeneration's
       own noise, and it is printed as an estimate.
     - model bench, model_noise rows at every corner
   * - M3
     - The pass gate's |Vtp| depends on its bias, and its cut-off is gradual, so a hard stop at
       SAISO + |Vtp| overstates the latch split.
     - moderate
     - The latch node follows its bitline through a time constant that grows as the pass gate's
       overdrive falls (the time constant measured by AC with SAISO low), and the high node's share
       through the nodes' coupling is taken off. The model's split is still 1.7 to 2.1 times the
       pattern bench's median (design notes).
     - model_split rows against the pattern bench's split, in the README
   * - M4
     - With a duty exponent of 1/6 both pairs age nearly alike below r = 1: the net shift at
       r = 0.8 is a fifth of the full one, so the skew helps only very close to r = 1.
     - moderate
     - The duty law and its exponent are stated as assumptions (the cited paper gives the power law
       in stress time, not the exponent or the duty scaling); the command prints the spec at time
       zero and aged, so a workload can be judged with and without the skew.
     - tests/test_model.py (the shift at r = 0.8); README
   * - M5
     - A 3 mV agreement judged against a 40-sample mean fails now and then by sampling alone.
     - moderate
     - The goal is the specification's. With the drawn core's sigma of 2.4 to 2.7 mV the 40-sample
       mean's standard error is about 0.4 mV, and the bench also records the transistors' offset
       with the mismatch off, which never enters the model's mean.
     - goals model_error_CORNER_mv; the parameter file's record
   * - M6
     - The aged comparison at r = 1 extrapolates the same delvto shifts that the aged bench applies,
       so it shows linearity, not the aging law.
     - minor
     - Said so wherever the comparison is printed.
     - README
   * - M7
     - The per-finger sigma was not defined, and the kit varies more than the threshold.
     - moderate
     - sigma_f is the delvto draw of 400 instances of each size in one run at the corner; the
       model's sigma is compared with the offset bench's at every corner.
     - model_sigma rows; README
   * - M8
     - A delvto given on the kit's subcircuit instance is silently dropped.
     - moderate
     - Shifts are applied with alter on the device inside the subcircuit, and the offset bench
       checks that every shifted finger moved by exactly its shift.
     - tests/test_offset.py
   * - M9
     - The two tails must be summed as logarithms, and 1 - (1 - P)^16 is 0 in double precision
       far below 1e-16.
     - moderate
     - The column's rate is a log-sum of the two tails, and the macro's is log10 16 plus it below
       1e-6; tests use Q(10), Q(40) and Q(100) from a 50-digit erfc.
     - tests/test_model.py
   * - M10
     - r = 0.5 leaves the mean exactly where it was only for antisymmetric sensitivities.
     - minor
     - The test uses antisymmetric parameters and the documents say "nearly".
     - tests/test_model.py
   * - M11
     - The CPU budget depends on one ngspice session a bisection and on the count of bisections.
     - moderate
     - Nine bisections a corner, each one session whose runs stop as soon as the latch has
       decided, and five short runs: 224 CPU seconds for the five corners in the parameter run.
     - the CPU table in the README
   * - M12
     - A straight-line bitline split passes VDD within the SAE time at 155 uA into 30 fF.
     - minor
     - The bitline stops at ground, and its fall is slowed by the latch node it charges.
     - tests/test_model.py
   * - M13
     - model_split_over_spec_tt is not one of the specification's rows.
     - minor
     - It is the model's own row of the split against its spec, as the fault needs; the locked
       split rows stay on the transistors.
     - signoff/sram16x16.toml

Review of the signed-off macro
------------------------------

The signed-off macro (commit 41c889c, both configurations passing in a fresh clone) was reviewed
from its extracted netlists, benches and waveforms, with the pattern bench run again with every
read's sense window ticked, the input latches timed at ss_cold, the bitcell's write trip run at tt
and fs_cold, and the model run across the read-1 fraction. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The split rows and the access time are set by the last read of the pattern bench, after
       which no input changes, so the solver crosses its sense window in two or three steps of 83
       to 127 ps. It reads a split of 197.8 mV at tt and 66.8 mV at ss_cold where a fine grid gives
       230 to 247 and 186 to 195 mV, and an access time about 60 ps too long.
     - serious
     - The measured reads run on a solver step held near 9 ps from CLK's rise to Q by two 14 GHz
       sources in quadrature that load nothing: seven reads of the pattern bench and the two reads
       of the powerdown bench whose holding bits are judged. The other reads count wrong bits from Q
       before the next edge. The measurement refuses a read whose step across any measured
       crossing, or between its first and last, exceeds 15 ps. A run of both benches with every read
       resolved shows that the seven reads set the split and the access time at every locked corner
       (design notes).
     - tests/test_measure.py (a coarse read, one long step at each kind of crossing, a long step
       inside the window, an unresolved read that counts errors only, the gaps of a run with every
       read resolved); the pattern and powerdown benches at every corner; make resolved
   * - S2
     - A bisection step near the trip point can stay metastable for the whole 30 ns read, and
       make mc stopped on one balanced sample at ss_cold at 0.625 mV.
     - moderate
     - An undecided middle step ends that amplifier's search at its input, is marked in the step
       log and counted by the bench and by make mc's table; the amplifier is parked at a bracket
       end. An undecided bracket end still fails.
     - tests/test_offset.py (a log whose middle step is undecided, and the parking and bracket
       cases); make mc
   * - S3
     - Only amplifier 0 of each column pair is measured, while amplifier 1 is drawn differently
       (stacked bitlines past amplifier 0, its own SAISO coupling).
     - moderate
     - Each column has its own bitline sources and both amplifiers are bisected in the same
       transients. Amplifier 1's mean and sigma are rows of their own at every corner, and the
       offset spec and split-over-spec goals are also taken over the worse of the two.
     - rows offset1_mean_CORNER, offset1_sigma_CORNER, balanced1_*, aged_*1_*; goals
       offset_spec_pair_CORNER_mv, split_over_pair_spec_CORNER, aged_improvement1; tests/test_aging.py
   * - S4
     - Every read of the pattern flips every bit of Q, so nothing shows a Q that must hold through
       SAE while the high latch node dips to 0.94 V at ss_cold.
     - moderate
     - The powerdown bench reads the last word again and then a word sharing half its bits, and
       both benches measure the largest excursion of a holding bit of Q on a resolved grid (the
       pattern's edge 49 reads the word already on Q).
     - rows q_hold_pattern and q_hold_powerdown (at most 10% of VDD) at every corner;
       tests/test_measure.py
   * - S5
     - The model's split is twice the resolved transistor split (472 against 230 mV at tt), and its
       failure rate of 1e-3765 is a Gaussian tail beyond 100 sigma.
     - moderate
     - The model bench simulates a read of one row from the clock and gives the model the row's
       wordline, the cell current against it, and SAISO's and SAE's timing; the pass gate saturates.
       The failure rate is a number only up to 8 sigma of margin and a bound beyond.
     - goals model_split_match_CORNER (within 25%); rows model_margin_sigma_CORNER and
       model_failure_bound_CORNER; tests/test_model.py
   * - S6
     - At ss_cold the input latches close 0.64 ns after CLK at the pin, while the datasheet gave a
       hold of 1 ns that was only what the benches apply, and no bench changed an input sooner. A
       processor register on the same clock can change A, D, EN or WE well within 0.64 ns.
     - moderate
     - make timing bisects the change of each input against its edge in 20 ps codes on the whole
       macro, and the flop bench gives the kit flop's clock-to-Q on the same netlists. Before the
       fix the hold of A, D, EN and WE (0.20 to 0.52 ns, run of 11eca80) was longer than that
       clock-to-Q at every corner. The fix, a delay gate before each of the 22 input latches,
       reviewed below, is built; in the make timing run of 3c25251 the largest hold is 0.203 ns at
       ss_cold against a clock-to-Q of 0.270 ns, and the margin is positive at all five corners
       (0.066 to 0.194 ns). The read with its address at its setup is 89 ps slower at ss_cold.
     - make timing; tests/test_setup_hold.py; the datasheet's Input timing; design notes, "Hold
       longer than a fast register's clock-to-Q"
   * - S7
     - At d96c94b the datasheet let PD fall later than DR3's 2 ns, which fails the wake rows, and
       omitted that its offset means hold for a first read from idle.
     - moderate
     - Both conditions stated; no circuit change.
     - datasheet; README

Review of the proposed hold fix
-------------------------------

The fix proposed in the design notes ("Hold longer than a fast register's clock-to-Q") puts one
sky130_fd_sc_hd__dlygate4sd3_1 in front of each of the 22 latched inputs and of PD. Before it is
built, a reader given only the specification and the changed plan worked cases through it, from the
kit's Liberty files and four single-cell ngspice decks (the delay cell at ff and 1.98 V at -40 and
125 C and at ss_cold, and the flop at ff and 1.98 V at -40 C). The macro itself was not simulated
for this review. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The plan took the macro's hold from ngspice and the delay cell's delay and the flop's
       clock-to-Q from the Liberty. The kit's cell netlists carry no wiring, and on them the delay
       cell gives 0.27 ns at ff_hot where the Liberty gives 0.38 ns, and the flop 0.10 to 0.11 ns
       where it gives 0.18 ns. On one basis the margin left at ff_hot is about 0.07 ns, under half
       a step of the 160 ps search that the hold came from.
     - serious
     - make timing now runs the flop bench (the kit flop on the same cell netlists, clocked through
       the benches' clock buffer and loaded by one input latch) at every corner of the run, and the
       datasheet takes the margin on the simulated figures alone, with the Liberty's beside them.
       The delay is sized on those figures before the fix is built, with a second cell or an
       earlier latch close (H6) if one leaves under about 0.1 ns.
     - flop bench in make timing; the datasheet's Input timing; tests/test_datasheet.py
   * - H2
     - The kit's cells and the flop are fastest at ff, 1.98 V and -40 C, about 20 ps of hold margin
       below ff_hot, and the delay cell slows at ss and 125 C while the clock buffer speeds up, so
       the setup is longest there. make timing ran neither corner.
     - moderate
     - make timing runs ff_high_cold (ff, 1.98 V, -40 C) and ss_low_hot (ss, 1.62 V, 125 C)
       besides ss_cold, tt and ff_hot, and the datasheet gives the worst of the five.
     - make timing; characterise/timing.toml
   * - H3
     - With the delay, an address at its setup limit reaches the decoder after the edge, and a
       rising bit about 0.2 ns after a falling one, so a write can pass through another word's
       decode. The setup searches read back only the word that the moved bit selects or leaves.
     - moderate
     - The setup searches of the address move all four bits from the address's complement (13 to 2
       in a read, 3 to 12 in the first write after a wake-up). Every address search fails where an
       unselected wordline rises above 0.3 V in its cycle, and all 16 words are read back after the
       address setup write, each against its preset or its last read. A last run with every search
       at its setup or hold measures the access time of the read whose address is at its setup.
     - make timing; tests/test_setup_hold.py (wordline, read-back and access cases)
   * - H4
     - A delayed PD starts the header about 1 ns later at ss_cold, so the periphery has about
       6.9 ns, not 8 ns, after a release 2 ns after an edge, and the release to READY grows by the
       same.
     - moderate
     - PD gets no delay. Its measured hold is under 0.03 ns at every corner, inside the flop's
       clock-to-Q of 0.11 ns or more, so the proposal now leaves PD, the header and the wake-up as
       they are.
     - make timing (PD hold and flop clock-to-Q at every corner of the run)
   * - H5
     - The 22 delay cells switch on VDDP with the inputs, about 0.03 pJ an edge, up to about 60 uW
       when every input toggles every cycle, 5% of the read power limit.
     - minor
     - None needed while the read power keeps its margin. With the cells built the pattern bench's
       read power rose from 0.837 to 0.869 mW at tt (CI runs of a52d315 and 88b1d03), and by 61 uW
       at ff_hot and 141 uW at ss, 1.98 V, 125 C (make corners of ecfb53c against 11eca80). The row
       holds at tt.
     - read_power row; make corners
   * - H6
     - The plan rejected an earlier latch close partly because the latches would close on edges
       that CLKP suppresses in wake-up, which does no harm, because nothing uses their outputs
       before READY.
     - minor
     - That reason is dropped. The earlier close stays rejected as the only fix (it saves 0.10 to
       0.15 ns at ff_hot), and is kept as an addition to the delay if H1 leaves too little.
     - design notes
