.. ------------------------------------------------------------------------------
.. design_notes.rst  -  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

Each note records a failure met while designing, its cause and the fix. A
note marked *open* has no fix yet and is listed in ``signoff/pending`` where
it bears on a row. Every figure here comes from a schematic simulation with
``signoff sim`` of the bench and at the corner that the note names, run while
the design was built; the README gives the figures of the final design.

1. Simulation
=============

1.1 Supply read as a parameter
------------------------------

The first step bench gave 340 LSB of error, and the line gates of every
sub-array switched between 0 V and 0.75 V. The array subcircuits had VDD at
the end of a port list of about 140 nodes. ngspice reads a node named like a
parameter (``vdd``, ``vcm``) past about the hundredth node of a subcircuit
call as that parameter, so the arrays got a floating node ``{vdd}`` for their
supply. The supplies now lead every long port list (msb_array, lsb_array and
their instances in dac_core), and no long call names a node after a
parameter past its first few nodes.

1.2 Cycle time of the whole DAC
-------------------------------

One 500 ns cycle of dac_core first took 135 s on one thread, which would have
put the run bench at five hours. Three causes were found.

* Without ngspice's ``hsa`` compatibility mode the kit's binned models are
  copied for every instance, and set-up grew with the square of the device
  count (6 minutes for 3,700 transistors). signoff's own ``.spiceinit`` sets
  the mode; stand-alone runs must set it too.
* A print step of 1 ns forced 500 time points a cycle. With ``tran 20n`` the
  step is free and the output at every phi2 end agrees with the 1 ns run
  within 1 uV.
* The unit switch had 14 transistors. The phi1d gate and the side select
  moved to the sub-array edge (line_gate), and the TH complement is made once
  a line (th_buffer), which leaves 6 transistors a unit.

A cycle then took about 5 s at tt, and the KLU solver was slower than the
default. The extracted LSB sub-array brings about 3,300 coupling capacitors
an instance, and a cycle grew to about 19 s on a loaded machine. KLU now
halves it: the step bench at tt took 1.6 minutes against 3.0 on the default
solver, with settle within 0.001 LSB of it (``signoff sim`` of both decks on
the extracted sub-array).

Two benches first ran worse on KLU. One offset sample at tt took over 4.5
minutes of CPU time against 2.1 on the default solver, which set a first CI
run back by far, and the start-up bench stopped with a time step too small
during the supply ramp. The cause was in the bench, not the circuit: both
decks fed their thermometer-line sources (benches/th_drive.spice) straight
from a voltage source, and there KLU took about 20 Newton iterations a time
point against about 4 on the default solver (``rusage all`` on a 300 ns
offset run: 7,957 iterations for 387 time points). The step and inl decks,
whose codes pass through the code latch's capacitors, never showed it. The
line sources now read the codes through 1 kohm and 1 pF. On KLU the deck
that signoff wrote for one offset sample at tt then took 56 s in ngspice
against 84 s on the default solver, with the same 641 time points and the
same offset to 0.1 uV, and two samples side by side in ``signoff sim`` took
55 s against 95 s. The start-up bench took 7.1 minutes at tt against 11.9,
with the same times (``signoff sim``, other runs on the machine in both).
Every transient bench of the whole DAC now uses KLU; the loop and clkgen
benches stay on the default solver.

1.3 Trapezoidal ringing at the phase ends
-----------------------------------------

With the free 20 ns step the trapezoidal rule left the output alternating by
0.2 mV from one time point to the next late in phi2, and the step bench read
-0.55 LSB where runs at a 5 ns step read 0.05 LSB. Gear integration
(``method=gear`` in ``signoff/dac.toml``) agrees with the 5 ns run within
0.02 LSB at about 20 % more time.

1.4 Charge-sharing value at the capacitor corners
-------------------------------------------------

The step bench first compared the output with (V_arr + V_prev) / 2, which
assumes C_A = Cf, and read 28 LSB at ss_cold. The kit grows every MIM plate
by its corner's edge term (0.055 um to 0.245 um), which weighs more on the
5 um units than on the 20 um Cf plates, so C_A / Cf is 1.028 at the high
capacitance corner. The DCT gain stays exactly 1, but the value of one phase
moves. The bench now computes Q_A, C_A and Cf from the corner's own
capacitors and reads 0.05 LSB there.

1.5 Co-simulation time step
---------------------------

Wherever d_cosim is loaded, ngspice cuts the transient tolerance trtol from 7
to 1, which doubled the time of the run bench and made the test-mode bench
run past 40 minutes. With ``xtrtol=7`` the run bench took 17 minutes instead
of more than 34 under the same load, and its figures moved by less than
0.2 LSB.

1.6 Standby check on every node
-------------------------------

The first standby check judged every node of the standard-cell netlist and
found 1,033 of 5,401 between the rails: they are the middle nodes of off
transistor stacks inside cells, which rest at any voltage. The check now
judges the 1,058 nets between cells, the flip-flop outputs among them.

1.7 Start of the DCT benches
----------------------------

The step, inl and offset benches started the summing nodes at 0.4 V, while
VCMI is 0.311 V at ss_cold and 0.514 V at ff_hot, and the step bench changed
its code 50 ns into the phi2 that it measures. The logic moves TH at the rise
of CLKL, at the start of phi2. The benches now tie the summing nodes to a
copy of VCMI in the operating point and let them go at 2 ns, and the
deck-driven codes pass a latch clocked by CLKL (``code_latch`` in
``benches/th_drive.spice``). VCMI itself dipped by about 0.13 V in the
first phi1 and recovered over 1 us (step bench at tt, extracted LSB
sub-array), so a measurement that needs it steady takes its
operating-point value (``vcmi_held``). The dip came from the bridge nodes,
which the start left at 0 V (1.12); ``settled_start`` (1.13) now starts
them at VCMI too.

1.8 Vectors made before the first analysis
------------------------------------------

With d_cosim loaded, the testmode deck died with a segmentation fault before
its first analysis whenever a ``let`` stood ahead of it. Adding or removing
one unrelated source moved the fault in and out, so it looked like a netlist
problem. An operating point run first avoided the crash, but the transient
after it found the co-simulator with no ports (``mismatched XSPICE/co-simulator
input counts: 24/0``) and ran with the logic dead. The deck now stops its only
transient at 1 ns, reads and alters the capacitors there, and resumes.

1.9 Test-mode injection at the capacitor corners
------------------------------------------------

The testmode bench set its eight injected units to the typical values
(53.31 and 52.78 fF), which inject -13 % at ss_cold and +17 % at ff_hot.
At 1 ns into the run the deck now reads each injected unit and scales it
by 1.005 or 0.995, so the injection follows the corner and, with mismatch
on, the unit's own draw.

1.10 Loop bench on the converter's own network
----------------------------------------------

The first loop bench closed the OTA with bare MIM capacitors and set CMC with
a behavioural source (DR-19). ``benches/loop.sp`` now wires the blocks as
dac_core does and includes ``spice/dac_array.spice``, so the switches, Cs,
bridge, reference lines and junctions of all four sub-arrays are in the
loop, with the extracted LSB sub-array unless ``--schematic`` is given. The
clock input is held low, which leaves the generator in phi2; the operating
point checks it. Three findings shaped the deck.

* The summing nodes and CMC are set only by charge in phi2. A 1 Tohm path to
  VCMI lost to ngspice's gmin across the junctions (the summing nodes sat at
  0.08 V), and 1 Gohm put a pole at 23 Hz into the 1 Hz gain. Each node now
  has a 1e12 H inductor to its settled value: a short for the operating
  point, open from 1 Hz up.
* CMC's settled value is where the output common mode is VCM; the deck
  searches it with a few operating points before the sweeps. Each new
  operating point is a new plot, so the search keeps its state in variables.
* Without starting values each operating point took about 1,800 Newton
  iterations (30 s) through gmin and source stepping; with the clock
  generator's phi2 state and the analog nodes given, about 30. The whole
  bench takes about 1 minute a corner.

In a held phi2 the CMFB senses through capacitors, so the common-mode loop
gain falls below the corner of CMC's DC tie (about 30 kHz); cm_gain_db is the
largest value, the plateau above that corner. The common-mode phase is
unwrapped from 1 Hz, where it may start a turn away, so both margins are read
with the phase taken into (-360, 0] degrees.

1.11 Charge floor of the time step
----------------------------------

CI took 54 minutes against the 45 allowed. ngspice's ``rusage all`` on the
deck that signoff wrote for one offset sample at tt showed 641 accepted and
215 rejected time points in three cycles, about 70 in the 6 ns after each
clock edge at steps near 40 ps, and 73 % of the time in device loading. The
truncation-error test allows each charge an error of reltol times the
charge, with the charge taken as at least chgtol (1e-14 C by default). That
floor sets the tolerance of the small gate charges of the clock generator
and line drivers; raised to 1e-12 C it reaches the array's capacitors too,
whose charges are about 1 pC.

The floor was raised on copies of the decks that signoff wrote, run
directly in ngspice, and the figures were compared with a 1e-15 C reference
(ngspice on signoff's decks, LSB sub-array extracted; CI figures at 1e-14 C
from the ``.ci/run`` at commit c750ed9, whose circuits and benches are those
of b4d7627 and whose figures were the same):

* Offset sample 1 at tt: 641, 369 and 198 accepted points at 1e-14, 1e-13
  and 1e-12 C, with -1.855, -1.857 and -1.869 mV. Samples 12 and 25 at
  ss_cold, the two largest: -12.33 and -9.97 mV at 1e-15 C, -12.38 and
  -9.92 at 1e-14, -12.79 and -10.38 at 1e-13, -12.64 and -10.27 at 1e-12.
  A raised floor moves a large offset by 0.3 to 0.5 mV, and the offset row
  has 2.3 mV to spare at ss_cold, so the offset bench keeps the default.
* Settling at ss_cold: 0.292 LSB at 1e-15 C, 0.285 at 1e-14, 0.284 at 1e-13
  and 0.286 at 1e-12; at tt 0.201, 0.199 and 0.209 from 1e-14 up; at ff_hot
  0.015, 0.016 and 0.014. The step bench takes 1.4 minutes a corner and keeps
  the default.
* INL at ff_hot: 0.192 LSB at 1e-15 C, 0.290 at 1e-14, 0.128 at 1e-13 and
  0.187 at 1e-12. At tt 0.140, 0.244 and 0.150, at ss_cold 0.135, 0.180 and
  0.130 from 1e-14 up. The default is itself 0.1 LSB from the reference at
  ff_hot: the three-point extrapolation of each code carries about 0.1 LSB
  of numerical scatter at every floor, against the 1.5 LSB limit. At 1e-12
  C the code 4095 at ff_hot reads 0.15 LSB below the reference.
* Run at ff_hot: 0.094 LSB at 1e-15 C, 0.115 at 1e-14 and 0.193 at 1e-12,
  against 8 LSB (code 4095 0.15 LSB below the reference, as in the inl
  bench). At tt 0.123 and at ss_cold 0.089 LSB at 1e-12 C (``signoff
  sim``), against 0.125 and 0.121 in CI.
* Test mode 0.0045 % (0.0044 in CI), power 1.255 mW (1.26), standby
  0.0247 uA (0.024) and start-up 3.0, 5.0 and 2.5 us (the same) at 1e-12 C
  (``signoff sim``).

The inl, run, testmode, start-up, power and standby decks now set
``chgtol=1e-12``; offset and step keep the default. With eight runs on the
machine (``signoff sim``) the run bench took 5.0 to 6.2 minutes a corner
against 17 to 18 in CI, inl 4.9 against 18, testmode 8.2 against 27, power
5.0 against 9.9 and start-up 1.9 to 2.5 against 6.5 to 7.3. The whole
``.ci/run`` on a clean clone of commit d41511b took 35 minutes against 54,
with the figures of the README.

1.12 Bridge nodes at the start of the DCT benches (DR-37)
---------------------------------------------------------

The first phi2 after the full-scale step of the step bench ended 0.285 LSB
above its charge-sharing value at ss_cold, with the output flat over the
last 100 ns of the phase and the step down at -0.003 LSB. Holding code 4095
for a second cycle, so that no TH edge fell in the measured phi2, left the
figure unchanged, and moving the step two cycles later cut it to 0.113 LSB.
The cause was in the bench. The LSB sub-arrays' bridge nodes float in phi2,
which the operating point is in, so they rested on junction leakage at
0.5 mV. The first phi1 joined them to VCMI, which fell from 0.299 V to
0.184 V and was still rising at 50 uV/ns at the end of the phi1 that
sampled the step, and at 23 uV/ns two cycles later. The P and N arrays,
sampling 1.1 V and 0.5 V, follow that ramp through different switch
resistances, so the two sides took different charges: the error followed
the slope, about 0.0055 LSB for each uV/ns. Started with the bridges at
VCMI, VCMI moved by less than 1 uV/ns at every sampling instant and the
same step read -0.032 LSB (ngspice on signoff's step deck at ss_cold,
commit 16db5cf, extracted LSB sub-array). The benches now start through
``settled_start`` in ``benches/fixture.spice`` (1.13). In the converter
the bridges reset with the top plates in every phi1 and VCMI settles well
inside the 48 cycles of RAZ after a release, so the circuit needs no
change.

1.13 Settled start of the offset bench (DR-27)
----------------------------------------------

The offset bench read mismatch samples at ss_cold up to twice their value.
Its three-point extrapolation of cycles 0 to 2 turned the cold start's
residue into offset: sample 12 read -12.4 mV in CI against -6.05 mV from
the same deck run for 11 cycles. Two starts were tried before the one kept.

* Outputs forced to the code's value by ``.ic``. The summing nodes were
  held at VCMI until 2 ns while the outputs were already free, so the OTA's
  own offset drove the outputs away by tens of mV, and the phi2 ends fell
  by ratios of 0.43 and 0.58 where the filter gives 0.49.
* Bench servos closing the loop in the operating point, with the output at
  the code's value. The offset then settled from cycle 0, but with the
  output already 0.3 V apart ngspice's gmin and source stepping failed, and
  its pseudo-transient fallback took 30 s of each sample's 70 s.

``settled_start`` in ``benches/fixture.spice`` takes the operating point with
the servos at a zero output and ramps them to the code's value in the first
20 ns. They set the summing nodes about VCMI at the output difference less
the target, CMC where the CMFB's capacitors hold it in steady state (CMC -
VCMC equal to the output common mode less VCM), and the bridges at VCMI, and
let go at 150 ns, inside the first phi1. Servoing the common mode to VCM
instead, 5 mV from where the CMFB holds it, bent the ratios of the nominal
circuit to 0.85. The operating point now converges by gmin stepping in
about 2 s.

With the settled start the residue is the sample's own capacitor errors,
tens of uV at most. A residue under 10 uV a step (0.01 mV of the 15 mV row)
is too small for the ratio of two steps to mean anything, so the bench
takes the last phi2 end there, and extrapolates otherwise. The charge floor
was chosen again on the mended bench: at 1e-12 C a sample took 17 s against
46 s at the default 1e-14 C, with eight runs on the machine. The table below
compares the first 12 samples at ss_cold, the CI deck (3 cycles, 1e-12 C)
against the same deck at the default floor and against an 11-cycle
reference at the default floor, extrapolated from cycles 8 to 10 (``make
offset-reference`` on the tree of commit fc67450, the phi2 ends read again
by ``dct_post.py`` of commit 66bb14a; schematic with the extracted LSB
sub-array). The first column gives the figures of the CI run that the
review of the second landing read, before the repair.

=======  ==========  ==========  =============  =============
Sample   CI before   CI deck     Default floor  11 cycles
         (mV)        (mV)        (mV)           (mV)
=======  ==========  ==========  =============  =============
1        -6.38       -1.843      -1.828         -1.830
2        -3.14        2.136       2.148          2.148
3        -1.14        3.633       3.650          3.651
4        -2.20        2.127       2.141          2.141
5         0.06        0.017       0.028          0.029
6        -2.16        1.476       1.494          1.496
7         0.50        0.448       0.461          0.464
8         0.45        1.047       1.059          1.061
9        -0.23       -0.273      -0.262         -0.257
10        0.57        0.507       0.525          0.524
11       -0.79        1.679       1.692          1.692
12      -12.38       -6.108      -6.087         -6.087
=======  ==========  ==========  =============  =============

The CI deck reads within 0.021 mV of the reference on every sample, 0.02 mV
of it from the raised floor, and the three columns give the same mean and
sigma to 0.02 mV (0.40 and 2.48 mV over these 12 samples).


1.14 Charges read back by meas
------------------------------

The first model parameters put the LSB sub-array's weight 0.13 % below the
step bench's, and the model missed the transistors by 0.08 LSB at every
code with the sub-array full. ngspice keeps a ``meas`` result to seven
digits, and the charge meters of ``benches/model_caps.sp`` sat at 738 V,
where 1 pF had integrated the operating point's leakage of 0.74 pA through
its 1e15 ohm DC path, so a 16 fC step was read to 0.6 %. The meters now
carry that leakage in a 1e12 H inductor and start at 0 V, and
``model_params.py`` reads the steps from ``wrdata`` at ten digits.

1.15 Loop gain read on one half (DR-26)
---------------------------------------

The loop bench now takes its operating point at code 0 and at code 4095,
where a differential tie on the summing nodes, searched with CMC, holds the
outputs at 1.1 V and 0.5 V. At code 4095 the differential loop gain read
20 dB at 1 Hz with its phase turned by 180 degrees, while the operating
point itself gave 91.6 dB at tt (0.6 V between the outputs for 15.8 uV
between the summing nodes). The bench applied Tian's formula to the P half
of each injection pair. Away from code 0 the OTA is unbalanced, so a
differential injection also moves the output common mode, which the CMFB
holds only above the corner of CMC's DC tie, and the P half carried that
swing. Each mode is now read from half the difference or the mean of the
two halves. At code 0 the figures are unchanged in their fourth digit, and
at code 4095 the gain at 1 Hz reads 90.9 dB at tt.

2. Circuits
============

2.1 RAZ against the output stage
--------------------------------

The first test-mode run read every unit about 12 % high, and each capture
carried 20 % of the one before it. RAZ shorted SUMP to SUMN and OUTP to
OUTN, but with its inputs shorted the OTA's first stage kept the last
differential level on its Miller capacitors, and the output stage, whose
1/gm is about the resistance of the output switch, held 40 % of the last
output across it. The OTA now joins its first-stage outputs while RZB is
low (a 2 um low-threshold PMOS), so the output stage is balanced during the
reset: the output falls to 0.25 uV in phi1 and a capture after a +0.5 %
unit reads no trace of it. The same join keeps an offset of the OTA from
driving the outputs apart during RAZ.

2.2 Regular-threshold switches at the slow corner
-------------------------------------------------

The switch tables (``make switch-sizes``) showed that regular-threshold
transmission gates have a dead zone around mid-supply at ss, -20 C, 1.62 V:
the thresholds with body effect add up to more than the supply, and a
minimum gate passing 0.8 V is 1.5 Mohm, so a unit would settle to only
17 mV of VCM in a whole phase. Every gate that passes VCM, the references or
the outputs (unit mux and phi2d gate, line gates, RAZ output gate, CMFB
switches) now uses low-threshold devices, sized from the same tables; the
phi2 top-plate switch grew to 6 um to keep its pole above 150 MHz there.

2.3 TH edge inside phi2
-----------------------

The reference lines float during phi2 and follow the bottom plates of their
units. When TH changes in phi2, a unit moves from one line to the other and
the line's charge (about 100 fF) reaches the output, which is still 0.05 LSB
off 200 ns later. With DWA on this happens in every cycle and acts as a fixed
offset. The DCT measurements leave out the phi2 in which the next code's TH
edge falls.

2.4 Reference with no running state
-----------------------------------

The first bias netlist drained the NMOS of the K branch into an unconnected
node instead of VBP, so the beta multiplier had only its zero-current state.
The drain now goes to VBP.

2.5 Start-up that let go too early
----------------------------------

A latched start-up tripped at about 0.6 V of VBP during a slow supply ramp,
because its own pull-up had pulled VBP there, and left the reference near
zero current. The start-up is now unlatched: a long regular-threshold PMOS
gated by VBN pulls up while the reference is off and is cut by STBY. Once
the reference runs it still passes a subthreshold current, which is not yet
measured.

2.6 Output common mode 90 mV high
---------------------------------

VCASP left the first-stage loads 0.16 V of source-drain voltage, and with
L = 0.5 um the output device carried 389 uA instead of 238 uA. VCASP moved to
about 1.0 V below VDD and the loads and output devices to L = 1 um, which
also raised the loop gain from 64 dB to 83 dB.

2.7 First stage stuck at ss_cold
--------------------------------

The pseudo-resistors that sense the first stage's common mode were regular
PMOS with their well on VDD; at ss_cold they were off, and junction leakage
set the load-gate node. They are now four 20 um low-threshold devices in
series with the well on the sensed node. *Open:* 30 us after a standby
release at ss_cold one first-stage output was still 0.2 V from the load
gate in the open-loop start-up bench.

2.8 DC gain at ff_hot
---------------------

*Open.* The loop gain is 67 dB at ff_hot against the 80 dB budget; the
pseudo-resistors were ruled out, and output resistance at 85 C is the likely
cause.

2.9 CMFB control at the operating point
---------------------------------------

At ff_hot the step bench started with CMC at 0.50 V against VCMC at 0.85 V:
in an operating point the SC CMFB leaves CMC to junction and channel
leakage, and the refresh capacitors need about 40 cycles to correct it. The
outputs then sat 0.32 V above VCM and the summing nodes followed them. Five
long PMOS in triode (about 10 Mohm) now tie CMC to VCMC at DC, ten times
the refresh network's 1 Mohm, and the output common mode starts within
35 mV of VCM at ff_hot.

2.10 Phase overlap at the fast corner, low supply
-------------------------------------------------

The clock generator's bench at the crossing ff, 85 C, 1.62 V found the
bottom-plate phases overlapping by 0.25 ns: phi1d rose through 20 % of VDD
while PH2DB, which drives the PMOS of all 126 unit phi2d gates and lags PH2D
by about 1 ns, had not yet risen to 80 %. Each phase's NOR took the other's
PH2D or PH1D, not its slower complement. Each NOR now takes the complement
PHDB through an inverter, so a phase starts only once the other's last line
is off. The same bench then read 0.66 ns of gap there and 1.14 ns at ss,
-20 C, 1.62 V (``signoff sim signoff/crossings.toml clkgen``, schematic).

2.11 Cascode bias from replicas, and a new OTA (DR-16)
------------------------------------------------------

VCASP came from a 4 um diode that did not track the loads' source-drain
voltage, so at ff_hot the PMOS cascodes were in triode and the loop gain was
67 dB (2.8). The OTA was rebuilt so that every bias follows the device it
serves:

* The first stage's common-mode feedback now acts on the NMOS folding sinks
  (gates on cm1), and the loads are current sources on VBP. The first-stage
  outputs then rest at an N finger's gate voltage, and the second stage is an
  NMOS common source of the same finger, so it mirrors the sinks. PMOS
  current sources on VBP give a little more than the drivers take, and trim
  sinks on CMC (40 % of the output current) set the output common mode.
* Every mirror is whole fingers of one device: a P finger (lvt W 12.36 L 2,
  the reference mirror), an N finger (W 4 L 1) and one cascode finger of each
  polarity. L = 2 for the P finger raised the gain at ff_hot by about 4 dB
  through the output sources.
* VCASN and VCASP are each a diode of the cascode's own finger at its
  current density, standing on a long triode device with its gate on the
  line. The triode drop follows the overdrive, and the diode sees the
  cascode's body effect, so the sinks and loads keep at least 124 mV above
  their saturation voltage at all nine corners and crossings.
* VCMC is a quarter of one output branch (5 P fingers, 3 driver fingers on a
  sink-finger diode, 2 trim fingers as the diode), so CMC needs only 3 to
  8 mV of correction.
* Rz is 3/gm of the driver and the CMFB sense capacitors shrank to 7 um,
  since CMC now drives only the trim sinks.

On the converter's own phi2 network (1.7) the loop gain is 87.2 to 95.0 dB,
the phase margin 79.6 to 89.0 deg, the common-mode margin 111 to 119 deg and
the smallest saturation margin 124 mV (a load at sf_cold_low) over the nine
corners and crossings. The static supply current of bias, OTA and clock
generator is 0.67 mA at tt (0.83 mA before).

The step bench of the time, with its 20 fF bridge constant, read 0.32 LSB at
tt, 0.22 LSB at ss_cold and 0.21 LSB at ff_hot on the schematic. The reworked
bench (4.7), run with ``--schematic``, reads 0.199 LSB at tt, 0.279 LSB at
ss_cold and 0.012 LSB at ff_hot. All of it is in the step up, and the step
down stays within 0.011 LSB at every corner and crossing, so the remainder
is a fixed error of the charge-sharing value rather than slow settling.

2.12 Start-up after a standby release (DR-17)
---------------------------------------------

After a release at ss_cold the first-stage outputs of the earlier OTA fell
to 0.1 V, where its PMOS pseudo-resistors were off (2.7). In the new OTA,
standby holds the first-stage outputs, cm1, the outputs and CMC at VSS, with
no current since the bias is off, so both sets of sense capacitors start
near the charge they hold in operation. The first release then drove the
first-stage outputs to VDD, while the sinks' gates caught up through the
capacitive divider, and the NMOS pseudo-resistors, gates on VDD, were off
there: the outputs took 14 us to come back at ss_cold. Each side now has
two paths, eight NMOS that conduct while the outputs are low and two PMOS
(well on cm1) that conduct while they are high, and every loop settles
within 5 us of a release at every corner and crossing. The two paths
together cost about 2 dB of loop gain at ff_hot.

``benches/startup.sp`` now runs dac_core with its own clock generator: a
1 us supply ramp, 10 us, a 1 us standby and 10 us more. At each phi2 end it
judges the reference current (5 %), the first-stage common mode (10 mV of
its operating value) and the output common mode (20 mV of VCM, which the
settled output misses by 4 to 9 mV). The worst loop settles 5 us after its
trigger at ss_cold, 3 us at tt and 2.5 us at ff_hot, and 2.5 to 4.5 us at the
six crossings, the output common mode last each time. The bench first ran
two 20 us windows, 85 cycles of dac_core and about 25 minutes a corner with
five other simulations on the machine. Each window now ends 10 us after its
trigger, the plan's start-up budget and half the row's limit, and a loop
outside its band at any phi2 end of a window's last 2 us fails the run, so a
loop still moving when the window closes cannot pass. The 45 cycles read the
same times at the three corners (``signoff sim`` at each corner on the
default solver, 12 to 13 minutes with five other runs on the machine, and
on KLU once its code lines were mended (1.2), 7.1 to 7.7 minutes).

2.13 CMC's DC tie at the new control level
------------------------------------------

The five long regular PMOS that tie CMC to VCMC (2.9) are about 2 Gohm at
the new control level of 0.7 V, so the step bench started with CMC at
0.84 V from leakage and the output common mode 0.3 V low, and took cycles to
recover. Ten long low-threshold NMOS with their gates on VDD now make the
tie, 3 to 6 Mohm over the corners against the refresh network's 1 Mohm, and
the step bench's output common mode stays within 8 mV of VCM at every
corner.

2.14 Test-mode memory at the slow corner
----------------------------------------

The test mode read 2.15 % of a unit at ss_cold against 0.1 % (Crossings and
mismatch, section 3). Each capture kept 2.15 % of the one before: p0, read
after the baseline, was 2.15 % low, and the baseline after p62 read 2.15 %
of a unit. A copy of the testmode bench that also saved the first-stage and
summing-node waveforms, run for this note and not kept, showed where: in
phi1 the output difference fell with a time constant of about 90 ns and
4.4 % of it was left when RAZ ended, while the summing nodes were equal
within 2 uV. As the outputs come together, the Miller capacitors drive a
current into the join of the first-stage outputs, and the 1 um NMOS of the
join (an estimated 7 kohm there, from that current and the difference it
left) kept a difference of about 0.37 of the output's across the join,
which the output stage turned into a drive that held the outputs apart.

A copy of the offset deck changed to code 16 with RAZ on from cycle 3, run
for this note and not kept, measured what was left of the output at the end
of phi1 at ss_cold (``signoff sim --samples 0``, schematic with the
extracted LSB sub-array): 4.8 % with the circuit as it was, 0.039 % with an
output transmission gate four times wider, 0.0075 % with the join's NMOS
8 um wide, and 0.0003 % with both. The join's NMOS is now 8 um; its
channel charge goes equally to both first-stage outputs when RAZ ends, so it
moves only their common mode. After the change the testmode bench read
0.0142 % at ss_cold and 0.0044 % at ff_hot (``signoff sim`` at commit
b4d7627), and 0.0044 % at tt in CI.

2.15 Line gates after phi2d (DR-28)
-----------------------------------

The clkgen bench now holds the lines of every sub-array's line gate (ER and
ERB on the P side, EC and ECB on the N side with SEL_N low) against PH2D and
PH2DB. The drawn LSB sub-array's ERB reached 80 % of VDD 0.02 ns after PH2D
had risen through 20 % at tt and at ss_cold, and only 0.04 ns before it at
ff_hot, against the row's 0.1 ns, while the schematic MSB sub-arrays' lines
broke 0.46 to 1.28 ns ahead. ERB is the line gate's NAND output, whose
0.42 um pull-up drives the 21 um PMOS of the VREF gate, and in the drawn
block it carries 21 fF of extracted wiring as well. The two long-channel
inverters that delay PH2D now have L = 0.8 um instead of 0.5 um, so phi2d
starts about 0.3 ns later than before and ends as much later, while phi1d
still waits for PH2DB. The table gives the margins after the change
(``signoff sim signoff/dac.toml clkgen --corner C``, commit ef46440,
extracted LSB sub-array).

=======  ==============  ===========================  ============================
Corner   Phase pairs     Line gates on after phi2d    Line gates off before phi2d
=======  ==============  ===========================  ============================
tt       0.33 ns         0.54 ns                      0.28 ns
ss_cold  0.75 ns         1.09 ns                      0.36 ns
ff_hot   0.21 ns         0.36 ns                      0.29 ns
=======  ==============  ===========================  ============================

Phi2 and phi1d each lose 0.3 ns of their 248 ns. The step bench read
0.046 LSB at ss_cold and 0.078 LSB at ff_hot after the change, as before.

2.16 Top and bridge nodes after a standby release (DR-29)
---------------------------------------------------------

The run bench prints the lowest top-node and bridge-node voltages of both
sides, and neither may fall below VSS - 0.2 V. The bridge nodes reached
-0.287 V at tt, -0.370 V at ss_cold and -0.283 V at ff_hot, and the top
nodes -0.202, -0.331 and -0.133 V, within a few microseconds of the standby
release at 2 us (run bench at commit ce230ef, schematic with the extracted
LSB sub-array). The step bench, which starts settled, stays above VSS.

Waveforms of the first 8 us after the release at ss_cold, saved from a
copy of the run deck that was not kept, show the cause. Standby holds the
first-stage outputs, cm1, the outputs and CMC at VSS. At the release the
first-stage loads lift xa and xb, while the sense capacitors carry only
about a third of that step onto cm1 against the sinks' gate capacitance, so
by the end of the first phi1 the first stage stood at 0.83 V and rose to
1.5 V in the next 250 ns. The output drivers then held both outputs near
20 mV for 3 us, until the Miller capacitors had discharged. Cf leaves
standby with no charge, and RAZ resets it only differentially, so nothing
set the common mode of the summing nodes either. While the top and bridge
nodes float in phi2 they move with the output common mode, so every phi2
that took the bottom plates from VCM down to the low outputs took those
nodes from VCMI (0.30 V at ss_cold) below VSS. The output common mode
came within 20 mV of VCM only at 7.3 us.

The fix restores the operating point in every reset phase (RAZ and phi1).
In the cm_reset block (spice/cm_reset.spice), which dac_core and the
phi2 network of the loop, model and noise benches both hold, a pair of NMOS
takes the summing nodes to VCMI and a pair of low-threshold transmission
gates takes the outputs to VCM, driven from the cf_array's RZB through a
local inverter. In the OTA a 1 um low-threshold
NMOS joins the first-stage outputs to cm1 during the same phase, so the
first stage leaves each reset at its own equilibrium with the input pair
in range. Once RAZ has ended none of these switches closes again. In test
mode they close in every phi1, and the testmode bench's error at tt rose
from 0.0018 % (commit b1bceb4) to 0.0146 % (commit 8bfafbc), still well
inside the 0.1 % row. The output gates draw their reset current from the
VCM line while phi1 samples the unselected units on it, which is the likely
cause; it was not tested. The reset is kept, because it closes DR-29 at
every corner and every bench run with it meets its row. After the release at ss_cold
the output common mode now stays between 0.62 and 1.03 V and is within
20 mV of VCM from 4.3 us, against 7.3 us before (scratch copy below).

The attempts are listed in the table below. Figures marked as scratch
come from a copy of the run deck cut to 10 us with more nodes saved, run at
ss_cold with ``signoff sim`` on the same schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Result
     - Outcome
   * - Summing nodes to VCMI through an NMOS each, gated with the RAZ
       switches
     - Top nodes above -0.13 V, bridge nodes -0.40 V at tt and -0.43 V
       at ss_cold (run bench)
     - Dropped. The outputs were still driven low by the first stage.
   * - First stage joined to cm1 during the reset, and summing nodes to
       VCMI through two 1 um NMOS in series (RAZ, PH1) a side
     - Top -0.148 V, bridge -0.191 V at ss_cold (scratch)
     - Dropped, 9 mV inside the limit. In the first phi1 the outputs rose
       to 1.1 V and took the summing nodes out of the input range, so the
       first stage was reset with the pair cut and overshot in phi2 once
       the pair came back on.
   * - As above with 4 um NMOS
     - Top -0.201 V, bridge -0.152 V at ss_cold (scratch)
     - Dropped. The summing nodes pulled VCMI, a 40 kohm line, up to
       0.62 V, and the outputs still fell to 50 mV in the first phi2.
   * - As above with a single 4 um NMOS a side on a local RZ, and the
       outputs taken to VCM in the same phase
     - No node below VSS - 0.03 V at any corner (run bench, commit 8bfafbc)
     - Kept.

The figures of the kept change are given with the other runs in the design
review (DR-29).

2.17 Noise of a test-mode capture
---------------------------------

The plan counted about 4,000 captures a unit for 0.1 % at 3 sigma from the
kT/C of the array alone, some 49 uV differential a capture. The noise
estimate (``make noise`` at commit abb0e3c, schematic with the extracted LSB
sub-array) reads 148 uV a capture at tt, 134 uV at ss_cold and 169 uV at
ff_hot, and the OTA gives all but about 30 uV of it. With DCT the array and
Cf both sit between the summing node and the output, so the OTA's noise gain
is close to 1 and its bandwidth is the loop's (unity gain near 20 MHz, an
equivalent noise bandwidth of about 55 MHz). Its white noise of about
19 nV/sqrt(Hz) at the output integrates to some 140 uV. Most
of it comes from the folding NMOS sinks, the output stage and the input pair.
The OTA's 1/f noise, 7 uV/sqrt(Hz) at 1 Hz, is not reduced by averaging a
block of captures of one unit, so a unit's capture is now interleaved with a
baseline capture in the next cycle, and the difference rejects it. The
count is then 64,000 pairs a unit at tt and 86,000 at ff_hot, 8 to 11 s of
tester time for all 126 units, and the datasheet gives that figure. Lower
noise needs a band limit on the loop or a larger input pair and folding
sink, which no row asks for.

3. Logic
========

3.1 Vector ports in co-simulation
---------------------------------

With the 63-bit ports of dac_logic loaded straight into d_cosim, ngspice hung:
Icarus's ivlng shim keeps a port in one 32-bit word and maps bits from the
most significant end. A generated wrapper (``dac_logic_bits``) gives every bit
its own port, so THMi carries exactly ``th_msb[i]``; ``make logic-smoke``
checks unit 5 and unit 62.

3.2 Reset from time zero in Icarus
----------------------------------

A reset held low from time zero gave no asynchronous edge, and every output
stayed unknown. The reset and standby term is driven from ``always_comb``,
which runs after the flip-flop processes have started.

3.3 Encoder size
----------------

A comparator a unit gave 2,162 cells and a barrel rotator 1,816. The encoder
now takes the span between two thermometer codes, inverted when it wraps,
which gives 1,187 cells. The first sample after DWA was switched off used the
old pointer; a gated start pointer fixes it.

3.4 Standard cells in ngspice
-----------------------------

Every kit transistor of the standard-cell netlist carries its own copy of the
binned models, so the 1,187 cells take about 8 GB in ngspice, and set-up grows
with the square of the cell count unless the ``hsa`` mode is set. The power
and standby benches are the only ones that load them.

3.5 Run time of the standard-cell benches
-----------------------------------------

The power and standby benches took 38 and 31 minutes in CI, where they
started last. ngspice's ``rusage`` split the power run at tt into 2.3 minutes
of set-up, 4 minutes for the operating point and 36 minutes of transient, 22
of them spent factoring the matrix. With the logic the matrix has 71,000
equations, which the default solver (Sparse 1.3) factors slowly. Both decks
now set ``.options klu``, and device evaluation is the larger part of what is
left. Power agrees within 0.01 %. Standby reads 0.6 % higher, because the
logic's share moves from 11.43 nA to 11.57 nA, and stays 87 times inside its
limit. Every logic net still ends at a rail.

=======  ============  ===========  ============  ===========  ===========
Bench    Figure,       Time,        Figure,       Time,        Peak memory
         Sparse 1.3    Sparse 1.3   KLU           KLU
=======  ============  ===========  ============  ===========  ===========
power    1.55851 mW    41.7 min     1.55864 mW    9.4 min      7.9 GB
standby  0.022744 uA   43.8 min     0.022877 uA   7.8 min      8.0 GB
=======  ============  ===========  ============  ===========  ===========

Each figure comes from ``signoff sim signoff/dac.toml BENCH --corner tt`` on
one thread, with the LSB sub-array extracted and the other blocks as
schematics, while other simulations shared the machine. The standby run on
the default solver passed the bench's 40-minute limit and was run again with
a longer one. The solver leaves the memory as it was: ngspice keeps a model
card and an instance for every kit transistor, about 0.7 MB each, so
``.ci/run`` takes its job count from the free memory, with room for both runs
at once beside the others.

A shorter standby window would not give the same figure. Averaged over 4 us
windows, the supply current falls from 25.1 nA (4 to 8 us) to 22.8 nA (16 to
20 us), so the current has not settled by 12 us and the 12 to 20 us window
stays.

3.6 Slow corner of the flow
---------------------------

The first flow runs took ss_100C_1v60 as the slow Liberty view, as the
stock flow's own designs do. At 1.60 V the kit's cells are slower cold: the
clock-to-output delay of dfrtp_1 is about 4 % longer in ss_n40C_1v60, so the
hot view did not bound the ss_cold corner (-20 C, 1.62 V). The flow now
times ss_n40C_1v60 and ff_n40C_1v95, both outside the operating range, and
the setup slack moved from 17.33 ns to 16.97 ns.

3.7 Output pins on one edge
---------------------------

In a square block at 40 % utilisation the pin placer packed the 130 output
pins into the right half of the top edge, with the output registers crowded
below them. Detailed routing began with 1,385 violations and took 3.8
minutes of a 5.1-minute run. The block is now twice as wide as it is tall,
at 30 % utilisation and a placement density of 0.45, with output pins at
least three tracks apart, and the whole run takes 3.5 to 4.7 minutes on 4
threads. Detailed routing still begins with 1,100 to 1,250 violations, mostly
met1 shorts in the encoders, and clears them in five iterations.

4. Layout
=========

The notes in this section come from the drawn LSB sub-array and MSB unit
cell (``layout/lsb_array.py``). Their figures come from ``signoff sim
signoff/lsb_array.toml segment`` on the extracted layouts, unless a note
names another run.

4.1 Line gate over the row tracks
---------------------------------

The first extraction found the ports VDD and OUT shorted. The line gate was
stacked beside the rows, and its supply tracks, which run right to the
trunks, crossed the left ends of the rows' OUT tracks on the same metal. The
line gate now sits below the bottom dummy row, where no row track reaches.

4.2 Via2 beside the MIM
-----------------------

Magic's full rules flagged every bottom-plate via2 placed 0.12 um from capm
(capm.8, 0.1 um), which the KLayout deck passed. Magic measures the rule from
its via2 contact area, which is larger than the cut. The via2 of each tab now
sits 0.2 um from capm, which passes, and a dummy's via3 0.52 um from it.

4.3 Tap contacts at the strip ends
----------------------------------

Magic flagged licon.7 at the ends of every tap strip: a tap must extend
0.12 um past its contact in one direction, and the end contacts had 0.06 um
both ways. The first contact of a strip now sits 0.205 um in.

4.4 Charge integrated from saved points
---------------------------------------

The first segment bench took the charges from ``meas integ`` of the virtual
grounds' currents. The MSB unit's charge moved by 0.14 % from one run to the
next (0.09 LSB of the figure), because the trapezoid over the saved time
points misses the 10 ps edges. Each current now charges 1 pF through a
current-controlled source, so the simulator's own integration counts it, and
the unit reads 53.045 fF at tt, the kit's value for 5.15 x 5.15 um.

4.5 Cs sized for an estimated bridge parasitic
----------------------------------------------

With Cs sized for 20 fF of bridge wiring (l = 5.11 um) the extracted
sub-array weighed about 0.9 LSB too much at tt. The extraction gives 62 fF
from the bridge to nodes that hold still in phi2 (45 fF of it to VSS, which
holds the shields under the straps and the spine), and 1.24 fF from each
unit's top plate to its own bottom plate. The second term moves with the
bottom plate and adds to each LSB unit. The segment bench then weighed the
sub-array against a bare kit MIM, which lacks that term, and against it Cs
with l = 5.04 um gave -0.001 LSB at tt, -0.080 LSB at ss_cold and +0.097 LSB
at ff_hot. A drawn MSB unit carries the same term, so Cs was resized against
one (4.8). The spread comes from the wiring, which does not follow the MIM's
corner.

4.6 Step bench on the extracted block
-------------------------------------

The step bench read Cs by its schematic instance
(``@c.xdut.xlsbp.xcs.c1``), which the extracted netlist renumbers, and
assumed 20 fF of bridge wiring. On the extracted block it stopped with
"no such device". A copy of the bench that reads the extracted Cs (run
outside the project) gave 0.41 LSB at tt against 0.28 LSB on the schematic,
with its charge-sharing reference still built on 20 fF.

4.7 Weights of the extracted LSB sub-array
------------------------------------------

The fix of 4.6. The charge-sharing reference needs the array capacitance
63 Cu + Cs 64 Cu / (64 Cu + Cp + Cs), with Cp to nodes that hold still, and
not the earlier Cs (64 Cu + Cp) / (64 Cu + Cp + Cs), which counted Cp as if
it went to the output. The step bench now measures the sub-array's weights
on a second lsb_array instance (``xlsbm``), which is the extracted block
whenever the core's is. Its TOP is held at the operating-point VCMI, and the
charge into TOP is integrated through a current-controlled source, as in
4.4, while VREF steps 0.3 V with every unit selected and then OUT steps
0.3 V with every bottom plate on it. The MSB unit and Cf are still read by
name from the schematic blocks.

.. list-table:: Step bench, extracted LSB sub-array (``signoff sim signoff/dac.toml step --corner C``)
   :header-rows: 1

   * - Corner
     - Code 63 weight (Cu)
     - Whole sub-array (Cu)
     - settle_error_lsb
   * - tt
     - 0.9844
     - 1.0003
     - 0.12
   * - ss_cold
     - 0.9831
     - 0.9990
     - 0.18
   * - ff_hot
     - 0.9860
     - 1.0019
     - 0.79

These runs used the earlier OTA, whose gain at ff_hot (2.8) made that
figure miss the 0.5 LSB row. With the rebuilt OTA (2.11) the step runs of a
``.ci/run`` at commit 8f1b63e read 0.200 LSB at tt, 0.283 LSB at ss_cold and
0.015 LSB at ff_hot.

4.8 MSB unit drawn as the segment reference
-------------------------------------------

The segment row read -1.42 LSB at tt once the sub-array was weighed against
a drawn MSB unit instead of the bare kit MIM, with the bias block and a line
gate on their schematics. The unit carries the
same plate-to-plate wiring as every LSB unit (4.5), so Cs at l = 5.04 um,
shrunk to offset that wiring on the LSB side alone, left the full sub-array
about 63/64 x 1.2 fF light at every segment boundary.

The MSB unit cell (``msb_unit``) is one site of the grid, drawn by the same
functions as the sub-array: a middle-row site with its capacitor, unit
switch, TH lines and stubs, row tracks, taps and well, and the bridge strap
and shields that cross the site between rows. It has its own DRC, LVS and
capacitance extraction in ``signoff/lsb_array.toml``. The strap between the
rows is part of the site. Without it the cell extracts 1.109 fF from plate
to plate instead of 1.219 fF, while the sub-array's 63 units carry 1.235 fF
on average. The extraction (``signoff extract signoff/lsb_array.toml
msb_unit``) gives the following capacitances.

.. list-table:: Extracted wiring of the MSB unit cell
   :header-rows: 1

   * - Term
     - Nets
     - Capacitance
   * - Plate to plate
     - top plate to its own bottom plate
     - 1.219 fF
   * - Top plate to ground
     - VSS, VDD, TH, THB
     - 0.737 fF
   * - Bottom plate to ground
     - VSS, VDD, TH, THB
     - 2.246 fF
   * - Bottom plate to driven nets
     - OUT, RL, CL, PH2D, PH2DB
     - 1.826 fF
   * - Top plate to driven nets
     - OUT, RL, CL, PH2D, PH2DB
     - 0.039 fF

The segment bench clocks the extracted cell as the LSB units are clocked:
its own switch, reference lines driven in phi1d, OUT in phi2 and the top
plate on a virtual ground, counted over the same two cycles as the
sub-array. The lines are driven through 200 ohm switches that turn on
smoothly, because ideal switches stalled the time step. Both virtual grounds
and the bridge reset sit at the corner's VCMI. With the bias block listed as
a schematic cell, signoff judged the row as a schematic row, because that
block has no layout. The bias block's operating-point VCMI of that run is
therefore the corner parameter ``vcmi``: 0.365 V at tt, 0.299 V at ss_cold
and 0.465 V at ff_hot.

At tt the row moves by 0.117 LSB for every 0.01 um of Cs length (-0.140,
-0.024 and +0.093 LSB at l = 5.15, 5.16 and 5.17 um, run with the bias
block and a line gate on their schematics), so Cs is l = 5.16 um. The next
layout grid step, 5.165 um, would read about +0.03 LSB. ``signoff run
signoff/lsb_array.toml`` gave the following figures on the extracted
layouts, and ended SIGNOFF PASS.

.. list-table:: Segment row with Cs at l = 5.16 um, extracted
   :header-rows: 1

   * - Corner
     - VCMI
     - MSB unit
     - signed_error_lsb
   * - tt
     - 0.365 V
     - 54.271 fF
     - -0.026
   * - ss_cold
     - 0.299 V
     - 62.573 fF
     - +0.064
   * - ff_hot
     - 0.465 V
     - 46.711 fF
     - -0.138

The MSB sub-array now carries the first three terms of the cell as each
unit's wire load. The bottom plate's couplings to driven nets are left out,
because the plate is switched onto one of those nets in either phase. The
lumped TOP load shrank from 40 fF to the 10 fF of spine and switch wiring
that the drawn bridge carries beyond its 65 sites. The step bench counts the
plate-to-plate load in the MSB unit, and the testmode bench alters a unit's
MIM by 0.5 % of the whole unit, so each injection is exactly 0.5 % of the
unit. ``signoff sim signoff/dac.toml step --corner tt`` (schematic
transistors, LSB sub-array extracted) read 0.211 LSB, with the code-63 and
whole sub-array weights at 0.98416 and 1.00006 of the unit. ``signoff sim
signoff/dac.toml testmode --corner tt`` on the same netlists read 0.0045 %,
with every injection read back as 0.50 % of its unit.

4.9 LSB units beside Cs
-----------------------

With uniform LSB units the model agreed with the transistors within 0.13 to
0.15 LSB, and the misses sat at codes with the LSB sub-array part full
(0.06 LSB at l = 20, 0.13 LSB at l = 40, 0.12 LSB at l = 60, model above the
transistors). The extracted netlist shows why: units 55 and 60, the two
beside Cs, carry about 0.11 fF from their bottom plates straight to TOP,
which is Cs's bottom plate, so they weigh 8 % and 13 % of a unit more than
the others, and every other unit 0.3 % less. The model now takes each LSB
unit's weight from the extracted wiring (``lsb0`` to ``lsb62``), and agrees
within 0.013 to 0.019 LSB (``agree`` in the ``.ci/run`` at commit 66bb14a).
The layout keeps the two units: with DWA off they add 0.08 and 0.13 LSB of
DNL, which DWA averages, and the segment row counts them in the full
sub-array's weight.

