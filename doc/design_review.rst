Design review findings
======================

The plan was reviewed once before any design work (findings D1 to D9), and a second reading of the plan and the specification gave four more cases (R1 to R4). The review of the sized LNA gave five more (S1 to S5), its review with the bandgap, check and mc three more (S6 to S8), and the two tries of a new user (U1 after the sizing, U2 after check and mc) are kept as rows of their own. This table keeps each finding with the case that fails, what we changed, and the test or run that covers it. Where the part is not built yet, the row says so and names the part that will cover it, and ``signoff/pending`` lists that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In the LVS view a line is a short, so the extracted capacitance of VCC and GND can't be placed along the lines, and a Metal1 short from Q1's emitter to the ground field passes LVS, DRC and read-back.
     - high
     - Benches will use a second extraction in which every labelled line is cut at both ends, with a connectivity check of the line ends and a per-net comparison against signoff's extraction within 5%.
     - Not built. The cut extraction and the post-layout benches (``erinf:postlayout``) and the planted shorted-degeneration case come with the whole LNA's layout.
   * - D2
     - A plain mirror's reference costs more than budgeted, and the feed resistor makes Q1's current depend on beta (-25% to +26% over the corners), so the power row fails at the fast corner.
     - high
     - The reference leg carries RBR, nine times the feed resistor RB, so both base-current drops cancel. The fast corner at 100 C is a corner of the project's configuration (``fast_hot``).
     - ``lna_stage``: rows ``stage_mirror_ratio`` (within 5% of 9 at every corner, 1.35 V and 1.5 V, after extraction) and ``tests/test_mirror.py``, which also shows the ratio falling by 30% at the slow corner with RBR removed by a planted patch. The LNA's power row waits for the LNA (``lna:spec:power``).
   * - D3
     - A divider from VCC puts the supply droop on the lower device, whose VCE falls to 0.42 V at 1.35 V and 0 C.
     - medium
     - Replaced by R3: the cascode base is held just below VCC, so the lower device keeps as much VCE as the supply allows.
     - Rows ``stage_vce_min`` and ``stage_vce_max`` at 1.35 V and 1.5 V on every corner.
   * - D4
     - Gain and noise were budgeted at the typical corner only, which leaves no margin at the slow corner and 100 C or for the yield row at 1.35 V.
     - high
     - Gain and noise are budgeted at the slow corner and 100 C.
     - ``erinf size`` picks Q1's density and Nx, and stage 2's, from the device table of the slow corner at 100 C, and sizes stage 2 inside the power limit at the fast corner and 100 C (``doc/lna.md``, How erinf size chose each part). ``signoff run signoff/lna.toml`` judges s21, nf, s11, k, b1 and power on the LNA's schematic at typ, fast, slow and fast_hot; at the slow corner S21 is 17.69 dB and NF 4.90 dB on the view with the passives as drawn (S1 to S3; ``.ci/run`` of commit 0bf0246, ``doc/lna.md``, Figures at every corner), and ``tests/test_size.py`` holds the written design to at least 16.5 dB and at most 5.0 dB there. The budget at 1.35 V with mismatch waits for ``erinf mc`` (``erinf:mc``), and the line model's temperature coefficient is in ``erinf tline`` (D5).
   * - D5
     - The plain microstrip closed form assumes air over TopMetal2, which gives 12 to 22% less C than the covered stack.
     - medium
     - L' from the air-filled line, C' from a covered-microstrip correction checked against Magic for 6, 10 and 18 um lines.
     - ``erinf.tline`` puts the thickness's share of the air line's C in the oxide beside the strip and covers the rest of the upper field with the nitride (see the notes on the line model). ``tests/test_tline.py::test_capacitance_against_magic`` holds C' to Magic within 5% at 6, 10 and 18 um (-2.7%, -0.9% and +1.3%), and ``test_plain_line_agrees_with_scikit_rf`` holds the plain form to scikit-rf's MLine within 2%. After layout, C' comes from Magic (``erinf:postlayout``).
   * - D6
     - One ``.option seed`` for every run gives equal samples, and ``set rndseed`` gives a new draw every run.
     - medium
     - Each sample's seed is derived from the base seed and its index and written as ``.option seed``, and the same seed draws the lines' spreads. The mirror's spread is measured rather than budgeted: 300 samples at typical and 1.35 V (notes on erinf mc).
     - ``erinf mc`` and ``tests/test_mc.py``: two samples of one run differ, a rerun with the same base seed repeats every sample, another base seed gives other samples, and one real ngspice run shows the kit's draw following ``.option seed``. The yield row's schematic item is judged in ``signoff run`` on 40 samples at each corner (1.0 at typ, fast and slow, ``make signoff`` on commit 56932e6), and ``make mc-long`` gives the 1000-sample yields with their Clopper-Pearson intervals (notes on erinf mc).
   * - D7
     - A 0.5 GHz grid steps over the supply resonance near 3 GHz, and K can't see an internal loop with a right-half-plane pole.
     - medium
     - Log grid below 10 GHz with refinement of every local minimum, and a start-up and kick transient.
     - The grid and its refinement are built. The LNA's ``sp`` bench sweeps 1 to 10 GHz at 200 points per decade and 10 to 110 GHz in 0.25 GHz steps, and sweeps every local minimum of K and B1 again at 4 MHz (``src/erinf/stability.py``). ``tests/test_stability.py`` holds a two-port whose K falls below 1 over about 20 MHz between grid points, at 60.1 and 2.9 GHz: the refinement finds it and a plain 0.5 GHz grid misses it. The VCC probe model (1 nH and 0.5 ohm, ``design/lna/benches/probe.spice``) feeds every bench. VCC is decoupled by CVCC and a damping branch (RDAMP with CDAMP) at the optimum of parallel R-C damping, and the supply bench reads a Q of 0.44 to 0.51 at 1.67 to 1.85 GHz over the corners; ``tests/test_supply.py`` holds the bench's Q to hand-made RLC circuits within 5% and the committed design to 30 or less. The start-up and kick transient is the bench ``ring`` (``lna_ring.sp``, ``erinf bench ring``): it ramps VCC through the probe model and kicks VB2, VB4 and VCC, and the project's row ``ring`` holds every ringing 20 ns after an event to at most 1% of its first peak at every corner of ``signoff run`` (schematic item; the layout item waits in ``signoff/pending``). ``tests/test_ring.py`` fails an under-damped hand RLC and passes a damped one, and holds the ratio to the hand envelope within 3%. ``erinf check`` runs it at every corner, supply and temperature (``doc/check.md``).
   * - D8
     - A planted fault that breaks the build (Nx of 4.5, a line of zero length) is caught by a crash, not by a figure.
     - medium
     - Every patch gives a valid design, and a fault the specification's margin can't catch is caught by a stricter datasheet row or listed as a miss.
     - The one patch so far, ``tests/faults/no_reference_base_resistor.patch``, removes RBR from the schematic, the design point and the layout script alike, so the copy builds and passes LVS, and signoff's fault run catches it by the row ``stage_mirror_ratio`` (6.33 at the slow corner). The LNA's faults are not planted yet (``erinf:fault:*``).
   * - D9
     - The FOM's arguments were thought to be in doubt.
     - rejected
     - No change. The paper's form with gain and NF in dB gives 3.44 GHz/mW, and the swapped-argument case (4.62) must fail.
     - ``rf.fom``, printed by ``erinf check`` at the typical corner (13.22 GHz/mW for this LNA, ``doc/check.md``). ``tests/test_proof.py`` gives 3.44 for the paper's figures and 4.62 with the bandwidth and the NF exchanged, and tells them apart.
   * - R1
     - The post-layout deck gives series L and R only to labelled lines, so the cascode-base path (damping rppd, cmim, vias to ground) and Q1's emitter vias carry no inductance. About 20 pH in the base of the common-base device makes negative resistance that k, b1 and ring can't see.
     - high
     - The post-layout deck must give the emitter, cascode-base and decoupling paths, with their via stacks and ground returns, series R and L from the drawn geometry, and run sp and ring with them.
     - Not built. Listed as ``erinf:postlayout:path_inductance``.
   * - R2
     - Lines are rebuilt as isolated microstrips, so the mutual inductance of meander limbs and neighbouring lines is never simulated. Two limbs at 20 um pitch lose about 21% of L.
     - medium
     - Parallel limbs and neighbouring lines keep a centre pitch at which the mutual inductance is at most 3% of L'. The height comes from the kit's stack and L' from the line model, which gives 66.3 um for 10 um lines (the middle of the strip 11.23 um above Metal1, L' of 362.2 nH/m).
     - ``erinf layout`` refuses a cell whose parallel runs are closer (``erinf.layout.pitch.gds_pitch_faults``, tested in ``tests/test_pitch.py``), and the meander primitive refuses a smaller pitch. ``tests/test_tline.py::test_two_limbs_at_20_um_couple_by_about_a_fifth_of_l`` checks the mutual inductance against the image-method hand value (22.5% of L' at 20 um), and ``test_least_pitch_gives_the_stated_share`` the 3% pitch. TLC's limbs in ``lna_stage`` are 67 um apart.
   * - R3
     - A VBE-tracking stack can't hold Q1's VCE at 0.55 V at 1.35 V, because VB2 would need 1.39 V. VCE1 falls to 0.41 V, and no row looks at VCE at 1.35 V.
     - medium
     - The cascode base is fed from VCC through RCB, so only Q2's base current drops across it, and VCE1 rises at 1.5 V instead. In ``signoff sim signoff/lna.toml stage_dc --schematic``, VCE1 is 0.509 V at the fast corner, 0 C and 1.35 V, the least of all corners and supplies.
     - Rows ``stage_vce_min`` and ``stage_vce_max`` at 1.35 V and 1.5 V at every corner. The operating points are tabled in the notes on lna_stage (section Simulated operating point).
   * - R4
     - A strap under a meandered line that joins two of its limbs bypasses part of the line, yet LVS, the line-end check and the capacitance comparison all pass.
     - medium
     - Between its cuts, a line body may be only its own TopMetal2 path. Any via or other conductor touching it, or contact with another body or piece, stops the run.
     - Not built. Listed as ``erinf:postlayout:line_body_short``, with the cut extraction.
   * - S1
     - The line model's loss is low. IHP's measured 880 um line of 15 um TopMetal2 over solid Metal1 has Z0 of 50.2 ohm, a permittivity of 3.51 and 0.77 dB/mm at 60 GHz, and the model gave 51.1 ohm, 3.35 and 0.43 dB/mm. With each line's series impedance scaled by 1.8, the slow corner fell to 14.41 dB, under the s21 row, and 60 GHz sat on a slope of -0.45 dB/GHz.
     - high
     - The permittivity is taken from the phase constant, as the measurement takes it, which adds the metals' internal inductance. Wheeler's factors, which carry the crowding at the strip's edges and in the thin ground, were held to a 2D moment method and need no correction, and the process specification's sheet values are the ITF's. The residual, 44% of the measured loss, was first an empirical shunt conductance rising as f^2 whose size is IHP's line; S8 replaced it by the metals' roughness. The networks are matched at the slow corner, where the gain now peaks at 58.25 GHz.
     - ``tests/test_tline.py``: ``test_model_meets_ihp_measured_line`` (51.13 ohm, 3.477, 0.767 dB/mm, within 3%, 3% and 15%), the copy without the residual and the permittivity from C' alone both miss, each term against its hand value, and Wheeler's factors against the moment method. The ladder follows R' within 1.5% to 110 GHz (``tests/test_ladder.py``). With the residual carried as series resistance instead, the design still gives 15.75 dB at the slow corner (``doc/lna.md``).
   * - S2
     - Every capacitor was ``cap_cmim``, 55 mohm and an ideal C, and both collector stubs ended on one VCC node. The kit's ``cap_rfcmim`` has feed and plate inductance; with it on the decoupling, K fell to -6.3 at the typical corner and S22 rose to +11.9 dB.
     - high
     - Every capacitor with RF current is ``cap_rfcmim`` with its substrate terminal on GND, in the schematic, the simulation view and the networks' two-port model, which reads the kit's subcircuit and follows its branches. Every capacitor that must short 60 GHz is sized at its series resonance on its via stack (16.7 um), because above resonance it is an inductor (a 30 um one resonates at 28.4 GHz here, not near 33 GHz: the kit's feed inductance adds 7 pH). Each stub has its own decoupling, fed from VCC through 10 ohm of rppd, chosen from a sweep of 3.3 to 20 ohm.
     - ``tests/test_rfcmim.py`` holds the two-port model to ngspice on the kit's subcircuit from 1 to 110 GHz (worst 3e-8 dB and 1e-7 degrees in series and shunt). ``tests/test_decoupling.py``: a copy of the design point with both stubs on VCC reads K of about -250 at the typical corner, and the written design K above 1. The least K of the LNA over the corners is 10.76 (fast).
   * - S3
     - The grounded ends of the emitter lines had no via or ground-return inductance. 20 pH on both ends gave 20.31 dB at the typical corner and 15.06 dB at the slow one.
     - high
     - Every shunt path to ground is a via stack drawn as its own element, with R from the ITF's resistance per cut and L from Goldfarb and Pucel's post formula on the array's geometric mean distance (notes on the line model, section Via stacks to ground). The arrays are in the design point, at the least pitch of their top cut, and ``erinf size`` counts the emitter's stack in L_E. The closed form gives 1.11 pH for the emitters' 5 x 5 TopVia2 stacks and 0.19 pH for the capacitors' 17 x 17 Via4 stacks, far under the review's 20 pH: the return in the ground under a line is in the line model, and the stack adds only the 9.7 um vertical path. What the layout adds beyond that is R1's.
     - ``tests/test_via.py``: L against a hand evaluation, R against the hand sum per level, a stack past the formula's bound refused, and zero cuts, a pitch under the TopVia2 rule and an unknown metal refused. ``tests/test_size.py`` holds L_E with its stack and the sizing's refusals. ``erinf size`` runs every corner again with every via stack's inductance doubled and CDEC1's and CDEC2's series inductance doubled (``erinf.sensitivity``): the least K is 11.1 at the fast corner, and ``tests/test_size.py`` requires K above 1 and B1 above 0 at every corner in that run. A copy with both stubs on VCC reads K below 1 in it (``tests/test_sensitivity.py``).
   * - S4
     - The cascode device and its base resistor cost about 1 dB of NF: Q2 gives 31% (typical) and 59% (slow) of the source's own noise, RD1 5% and 8%.
     - medium
     - RD1 is 2.5 ohm, a quarter of RD2, Q1's source lies halfway to its noise optimum, and the six lines are refined on the cascade of the stages' swept two-ports. A smaller Q2 (Nx 4) and a stub tuning Q1's collector node were tried and made NF worse. A series rppd at the cascode base lowers K in this design, so removing it does not make the LNA unstable; that case of the issue is kept as a listed miss.
     - The noise bench (``lna_noise.sp``) in ``erinf size``: Q2 now gives 27% (typical) and 51% (slow), RD1 1% and 2%, and slow NF is 4.90 dB (``doc/lna.md``, The cascode's noise, with the attempts). ``tests/test_instance_noise.py`` holds the shares to a hand-made network. Q2's share at the slow corner is still half the source's.
   * - S5
     - RREF is fed from VCC, so at 1.35 V IC1 falls 22% and S21 about 2 dB, to 11.39 dB at the slow corner with the lossy lines and 20 pH returns, against the yield threshold of 12 dB.
     - high
     - The mirrors' reference is a current-mode bandgap shared by both stages (notes on the device, section The bias reference): MO1's current moves at most 0.7% between 1.35 and 1.5 V at any corner and temperature, against 22%, and rises about 6% from 25 to 100 C to keep gm at the slow, hot corner. The mirror keeps one reference instance against one RF instance: with the reference held, the 10th-percentile sample at slow and 1.35 V keeps S21 of 15.07 dB against the 12.5 dB asked (15.16 dB over 1000 samples), so repeating instances would only cost current (the references, the bandgap and the cascode bases draw 0.885 mA of the 0.9 mA budget at typical).
     - ``tests/test_reference.py`` (the cell against a hand solution, the supply, no nearly-off operating point at the corners, crossings and 30 mismatch seeds, no thin-oxide device over 1.2 V); ``erinf check`` at 1.35 and 1.5 V (notes on erinf check); ``erinf mc`` and the yield row, 1.0 at every corner in ``make signoff`` on commit 56932e6; ``tests/test_size.py`` for slow S21 of at least 16.5 dB and NF of at most 5.0 dB at 1.5 V.
   * - U1
     - A new user, from a fresh clone in an empty environment: ``make`` stopped in xschem with an undriven node because the kit's xschemrc reads ``PWD``, which ``make`` does not set. The LNA's schematic was a grid of labels with lengths in metres. ``erinf device`` and ``erinf sp`` printed only paths, options had no help, an interrupted sweep left a table without its summary, and ``erinf size --f 77e9`` ran on the 60 GHz table.
     - medium
     - Every xschem run gets ``PWD`` and ``$HOME/.xschem``, and a failing run quotes the log's first error. Both schematics are drawn as signal paths from the design point (notes on the LNA, section The schematic), with each device's value in units. Every command prints its result, every option states its unit and default, and every command writes through a staging folder that replaces its output only when complete. The device table records its frequency, ``erinf size`` refuses a table made at another one, and the S22 band follows f.
     - ``tests/test_fresh_clone.py`` (slow): a clone under ``env -i`` with HOME, PATH and PDK_ROOT runs ``make`` and ``pytest -m 'not slow'``. ``tests/test_drawing.py``: no two labels of either schematic overlap in xschem's SVG, every line shows its width and length in um, each netlist holds every element of the design point once with its nodes and sizes, a copy with one element dropped fails, and the drawing writer refuses shorts, opens and labels on merged nets. The redraw left all six netlists byte-identical (``make netlist`` on commits e802f0b and 9cdd4ff, compared once with ``cmp``). ``tests/test_help.py``, ``tests/test_output.py``, ``tests/test_pool.py``, and the frequency cases of ``tests/test_size.py``.
   * - U2
     - A new user, after ``make``: ``erinf check`` and ``erinf mc`` stopped when the netlists did not exist, with no word of the command that writes them, ``erinf layout`` drew ``lna_stage`` without saying so, Ctrl-C waited for every queued run, the stretch row p1db had no row in ``signoff/pending``, and three import circles remained.
     - medium
     - ``erinf check`` and ``erinf mc`` write the LNA's views from the committed schematic when the default netlist is missing, and name ``erinf netlist`` for a missing one given. ``erinf layout --help`` says that it draws ``lna_stage`` until the LNA is drawn. An interrupt cancels the queued runs, ends the process group of every ngspice the pool started and leaves the earlier output. ``erinf:p1db`` is in ``signoff/pending``. Commands import benches, benches import models and the simulator, and nothing imports upward.
     - ``tests/test_fresh_clone.py`` (slow): a clone with only the environment and the device tables runs ``erinf check --corners typ --vcc 1.5`` and ``erinf mc --n 2 --corners typ`` to their tables. ``tests/test_check.py``: SIGINT to ``erinf check`` leaves no ngspice it started and no partial output, and exits with 130. ``tests/test_imports.py`` fails on any import cycle and on a planted one.
   * - S6
     - The cascode devices' connections make the LNA unstable just above the band: with 5 pH, 0.5 ohm and 5 fF at each terminal of Q2 and Q4, K is -2.1 at 115 GHz and B1 -0.08 at 121 GHz at the fast corner, and with 10 pH K falls under 1 at 110 GHz. The margin run doubled only the via stacks and the stub decoupling, and the specification's rows stop at 110 GHz.
     - high
     - Every terminal of Q1 to Q4 meets its element through a connection of the design point, a via stack from the PCell's terminal metal and a run, with R and L in closed form and C from Magic's coefficients, which the LVS view shorts (16 in all, with those of the cascode bases' two bypasses). The project's rows ``k_high`` and ``b1_high`` judge 110 to 500 GHz, the greatest fmax of Q1 to Q4 over the corners (477 GHz) rounded up, on the bench ``sp_high`` with ladders cut for 500 GHz. The margin run doubles every connection's L too and holds K above 1 and B1 above 0 from 1 to 500 GHz. Each cascode base has a second bypass, an 8.2 um ``cap_rfcmim`` resonant at 140 GHz through a 6.7 ohm rppd at the base's node, chosen from six priced candidates (``doc/lna.md``, Damping that holds).
     - Rows ``k_high`` and ``b1_high`` on the schematic at every corner (least 16.5 at fast in ``make signoff`` on b2de25b). ``tests/test_size.py`` holds the margin run at every corner (least K 1.23 at 185.5 GHz, fast). ``tests/test_sensitivity.py``: the review's 5 pH case on the written design holds at fast from 1 to 500 GHz (K 8.30 at 130.8 GHz); the 10 pH case is a listed miss (K 0.65 at 122.3 GHz). ``tests/test_stability.py`` and ``tests/test_lna_bench.py``: a two-port stable to 110 GHz and unstable at 120 GHz passes the specification's rows and fails the project's, in both port orders. ``tests/test_conn.py`` holds a run's partial self-inductance to a hand evaluation and the stack plus run to the two pieces.
   * - S7
     - The slow corner's margin does not cover the connections: 10 pH, 0.5 ohm and 5 fF at every terminal of Q1 to Q4 give 15.80 dB and 5.37 dB at slow, and 20 pH fails both rows.
     - high
     - The LNA is sized again with its planned connections in the view, from the stages' two-ports on. Stage 1 is degenerated to 0.7 of Zs, which bought 0.49 dB of S21 and 0.51 dB of NF at slow over Re(Zin) = Zs (both runs with the second bypass before its rppd). S21 is 16.56 dB at slow and 1.5 V, over the 16.5 dB kept for extraction. NF is 5.36 dB, over the 5.0 dB kept: the source nearer Zopt, the cascode's size, RD and 30% more current in stage 1 were tried and none reaches it (``doc/lna.md``, Resize). The specification's 6 dB is met at every corner with 0.64 dB to spare.
     - ``tests/test_size.py``: slow S21 at least 16.5 dB on the written design; slow NF at most 5.0 dB is a listed miss with 5.36 dB. Every schematic item passes at every corner in ``make signoff`` on b2de25b, yield included, and ``erinf check --crossings`` meets every row at all twelve crossings.
   * - S8
     - The line model's residual loss rose as f^2: 0.767 dB/mm at 60 GHz against IHP's 0.77, but 0.23 at 10 GHz against 0.31 and 1.27 at 90 GHz against 0.84, so the view damped the band above 60 GHz, where K is least with the connections, half as much again as silicon.
     - medium
     - The residual is the metals' roughness on R', Hammerstad and Bekkadal's factor, which saturates at 2, with one fitted height (0.59 um) that gives 0.77 dB/mm at 60 GHz. IHP's line split into R', L', G' and C' shows the missing loss in R', not G'. The ladder's fitted series network is the line's series impedance wherever a line is simulated (notes on the line model).
     - ``tests/test_tline.py``: the model at 10, 60 and 90 GHz within 15% of IHP's line (0.284, 0.769 and 0.949 dB/mm against 0.30, 0.77 and 0.88 from its gamma and 0.97 from its insertion loss at 90 GHz), a planted copy with the f^2 residual fails at 90 GHz, the Magic C' check and the ladder's R(f) within 10% still pass (``tests/test_ladder.py``).
