Design failures
===============

Each entry is a failure met while building the loop, with its cause and the fix that was made, or
the state it was left in where it is still open.
Figures below come from the schematic, measured by the block's own bench (dco, outbuf-check,
counter-check, tdc) at the corner named, in runs made while designing.

Wide vector ports through d_cosim
---------------------------------

The digital stand-in for the DCO ran at its band frequency whatever fine code it was given. Icarus was
handed a 72-bit input port, and through ngspice's d_cosim only the lowest 32 bits arrived intact, the
rest as a mix of x and z. Every port of a cosimulated module is now at most 32 bits wide (the fine code
arrives in two halves).

One Icarus simulation a process
-------------------------------

The settle bench first ran the logic and the digital stand-in for the DCO and counter as two d_cosim
instances, and ngspice stopped at the start with "This VVP simulation has already run and can not be
reused". libvvp holds one simulation in a process. The two were then built into one Icarus top, which
failed after 0.47 ns with a time reversal in the Icarus shim: the stand-in scheduled its own edges
with Verilog delays, and ngspice stepped back after rejecting a time step that Icarus had already
passed. The stand-in is now made of native XSPICE models (a controlled oscillator, toggle flip-flops
and a sampler), which follow ngspice's rejected steps, and the logic alone runs through d_cosim.

DCO
---

The oscillator did not start with 12 um and 30 um pairs: the stack carried about 0.3 mA a side with
the tail in triode. The pairs are 48 um and 120 um and the PMOS body is tied to the tail.

The minimum rfmode varactor moved about 0.56 fF a side, twice the fine step wanted, and a narrower
one barely helped because the model has a fixed part. The units sit on a bus behind a series MIM on
each side.

Band overlap read 0.217 at ss while the fine bus sat at the tank's common mode, because the varactors
were only partly switched. The bus is held at ground through a kit resistor, and overlap is 0.595.

The bench first read band widths from one run with code steps in it. The tank drifts 2.5 to 3.6 MHz
over the first 15 ns and a fine-code step kicks the bus for about 34 ns, so the widths were wrong.
Each code now gets its own run with the window at the same time.

Bias and output buffer
----------------------

Duty read 29 % at first because FO4 stages with a p/n ratio of 1.5 never reached the rails at 4 GHz.
Stages have a ratio of 2 and a fanout of 2 to 2.5.

A latch on the first CMOS stage overpowered the small-swing self-biased inverter ahead of it and
stuck. Cross-coupling is kept only on full-swing nodes, at a quarter size.

Duty took about 40 cycles to settle behind 50 kOhm and 20 kOhm bias networks. They are 7.5 kOhm and
10 kOhm and settle in about 3 ns.

At ss, 1.14 V and -40 C the CML swing fell to 0.43 V and no edges came out at 4.1 GHz. The tail is
2 mA with 600 Ohm loads, for a 0.68 V swing.

Counter and retiming
--------------------

TSPC Johnson outputs stalled at mid-rail at ss because a TSPC output only drives while its clock is
high. Side loads were moved off those nodes and the XOR that forms the low bits moved after the
sampler.

A half-cycle path from a rising-edge decode into a falling-edge flop failed at ss, where clock-to-Q
is about half a period. It became a latch with a window closed by CKV, with the decodes registered a
whole cycle ahead.

The retiming flop was too slow at ss, so CKR landed on the low bits' transitions. An input inverter
on REF and a single, stronger output stage fixed it at 4.0 GHz. At 4.32 GHz and ss the counter still
misses one upper capture in six, which stands on the pending list.

TDC
---

Sense amplifiers without a tail, with their sources on the chain, loaded the chain by their own
evaluation current and made its delay depend on the data. Each tap has its own tail.

Twenty samplers kicked back on a shared window driver and moved CKV edges by about 7 ps. The slow
Vernier line has its own small driver.

The delayed CKV swamped SUD1 for about 400 ps after REF fell. The slow line's input is gated with REF.

The Vernier arbiters' decision instant moved between about 10 and 50 ps after their clock and
differed between the arrays, because one side of each arbiter carries the output and the latch pass
devices. Both arrays' offsets fell outside the eight codes and the residues read all zero or all one.
The transparent hold latch behind array #1 back-drove the arbiters through its pass device, during
precharge and after the decision, and flipped every one of them, which was the cause of the all-zero
residues. Its pull-downs are at minimum width and its enables close before the arbiters precharge.
With that fixed, arrays give thermometer codes for most offsets at ff, but the pick that starts each
residue fires 70 to 100 ps after its tap, with a delay that depends on how far the coarse samplers have
settled, and slow-line pulses shrink along the line. The fine stage is not fixed yet.

The fast line's precharge pulse before SUD2 was about 35 ps, so the arbiters never precharged and the
normalisation copied the residue. A long first stage in the SUD replica gives about 140 ps. The SUD
pair is still one inverter apart, not one tap, so the reading is about half of K_res.

TDC, second cut
---------------

The second TDC is two leaf cells, the coarse part (``tdc``) and the Vernier pair with its arbiters
(``vernier``). The failures below were met at tt in the tdc and vernier benches.

The window reached the gated data after tap 0 had sampled, so taps 0 to 4 read CKV high. The window
is now a NAND of REF and the last stage, and a weak, loaded input stage delays tap 0.

A TSPC sampler's internal node settled at 0.5 to 0.7 V after a marginal sample, because the output
stage's threshold kept its keeper off. The output pull-down is stronger and a keeper holds the node.

A stop taken from the seen node plus a delay moved by up to 200 ps on marginal samples. Stops now come
from their own stacks five or six taps after the edge, once the samplers have settled.

The start replica lost the first CKV pulse when a stage took about 51 ps against a 125 ps pulse. Each
replica stage is kept at or below about 47 ps.

The seen node fired about 140 ps after its tap, after the replica's true edge. Its stacks are gated by
tap k + 3 and the replica is about 450 to 500 ps long.

The SUD register was open only about 0.3 ns before REF rose, and its NMOS pass device lifted the output
to 0.45 to 0.65 V. It is now open from the SUD launch until REF rises, with a low-threshold inverter.

Two devices of the same name ran without an error and the window gate was silently lost. It was
renamed.

The window gate loaded the tap-13 stage and split the tap spacing into 57 and 36 ps. It moved to the
last stage.

The first CKV-low pulse of the window (about 105 ps) shrank through the falling start replica and
died by its eighth stage, so array #2 started a period late. The replica's NMOS devices are as wide as
its PMOS devices, and the pulse keeps 101 ps.

Still open at tt: the fast lines' inputs load their drivers 2.6 times more than the slow lines', so
the stop reaches the Vernier about 50 ps late and the falling-edge codes and the SUD reading saturate
at 0 or 8. The replica delay depends on the previous pulse by about 20 ps and the line drivers on the
stop node's slope by about 13 ps. The tap is 49 ps at tt, not 40. At ss the conversion fails in the
bench's CKV stand-in (about 35 % duty), and at ff the rising transition can land past the last stack.
The stop delay grows by 7 to 12 ps a tap, because every stack whose tap is already high hangs its
charged middle nodes on the stop node, so the residue spans 68 to 90 ps and K_res reads 8.96 against
6.17 from the delays. Sizing does not cancel it, and the stacks need another structure. The SUD stages
are 119 ps apart instead of one tap, from a 56 ps launch skew and the cross-coupled hold. Tap 1 reads
a pulse cut short by the opening window as CKV high, and the falling stop slips a tap when CKV falls
just before its tap. The reading error is 10.0 steps at tt.

The stop stacks now carry the tap at the bottom, so a stack whose tap rose first discharges only its
own inner nodes, which an off code gate keeps off the stop node. The residue no longer saturates (codes
0 to 6 at tt), but it piles up at code 0 over about two fine steps a tap and skips codes 2 and 3, so
K_res from the code density reads 9.41 against 6.68 from the delays and the reading error is still
10.16 steps. This is not fixed yet. At ff the settle bench's loop settles to a static 20 ps after
its 62 ps step, because the TDC reads the step about a third short.

Vernier pair
------------

With 0.7u/1.4u slow and 1u/2u fast stages the step was 3.2 ps instead of 8.7, because each stage drives
its own size and only the arbiter load on every second node tells the lines apart. The fast line is
1.8u/3.6u with 0.8u NAND latches, for 8.85, 12.44 and 5.99 ps at tt, ss and ff.

Gmin stepping hit a singular matrix at ss. Every latch node gets an initial condition at vdd.

Near its threshold the NAND latch resolves in 280 to 470 ps at ss. The bench reads 300 ps after the
last line edge, and the output inverter is skewed so it stays low until the latch decides.

The arbiters decide at 1 to 2 ps of slow lead, not at zero, because the slow line's edges are slower.
The bench takes that shared threshold from the codes, which leaves the step unchanged.

A line runs up to about 2 ps a stage faster at ss past arbiters it has already lost, so a step read at
one offset is wrong. Each flip is read from the runs next to it.

Logic
-----

The first loop logic missed the slow corner by 18 ns with two cycles of latency. Decoding was confined
to the half cycle after REF falls and epsilon is summed from registered weights, which leaves 7 ns.
This is not closed yet.

The code density that counted every landing was biased by 1 to 3 %, because a DCO period is not a
whole number of coarse taps. Only landings on taps that lie wholly inside one period are counted.

The retiming aperture was guarded by two coarse taps, which with 60 ps taps covered nearly the whole
DCO period, so in a settle run the logic waited five reference cycles before it aligned. The guard is
now a preset in fine steps, set by the benches from the fine step and a 45 ps window.

A phase error built by concatenating a signed fraction with its whole part came out 1 UI off when the
fraction was negative. It is now the plain modular sum.

With 56 ps taps T_fine drifted by 1.4 % in lock at FCW 30.75, because four landing phases fed its
update, and the loop slipped 0.069 UI. T_fine is now updated only from windows whose landings cover at
least 8 of 16 phase bins.

With taps counted from tap 0, a falling edge between REF and tap 0 was read a period late and the logic
misjudged the CKV level at REF. The aperture window now reaches below T_fine by the lead of REF over
tap 0 (``REF_LEAD``, one tap by default).

The quantised model settled 0.41 to 0.51 of a fine step early after a phase step, because every
residue was read at the start of its code. The logic and the model now read a code at its middle,
t = K_res*Delta - delta - 1/2, and the settled error is within 0.1 step.

In the settle and loop benches on the rebuilt TDC the logic never aligned its accumulator, so the
phase error stayed at zero and the codes never moved. The retiming aperture was set to two coarse
taps at each end of the period, and its upper end reaches down by the lead of REF over tap 0 as well.
That is five taps, and with 49 ps taps a DCO period holds only 5.1, so every landing fell inside it.
Even the plan's 56 ps taps at ss would leave about 26 ps. Only the flop's decision is ambiguous,
so the window is now one coarse tap either side of it. An edge between the flop's decision and the
TDC's zero is read a period late, above T_fine - REF_LEAD, and is taken back by a period before the
two edges are ordered, with the count referred to the first rising edge after the TDC's zero. The
benches measure REF_LEAD at the corner from one TDC conversion (each CKV edge's delay after REF at the
pins less its reading) and the flop's decision by bisection on the retiming cell alone (47 ps at tt).

The settle run at tt with that window still waited 15 reference cycles before it aligned, because the
phase at the preset codes sat inside the window and drifted 0.23 ps a cycle, and it read 13.1 ps rms
against the model's 3.4 ps. The accumulator now aligns to the first sample wherever it lands. A
logic case then slipped a whole UI, because its first sample lay 0.1 fine step from the flop's
decision and its whole part was read one off. After an alignment inside the window, the first landing
outside it keeps the followed whole part and moves the accumulator by the difference.

With the new window the 56 ps case moved T_fine by 1.6 % in lock after its phase kicks, because a kick
spreads the landings over eight of 16 phase bins but weights them unevenly. T_fine is now taken from
four landings in each of eight phase bins, only from windows that fill every bin, and never in
tracking.

The whole logic
~~~~~~~~~~~~~~~

The figures in these notes come from the logic bench and the logic's Icarus testbenches in pytest,
with a behavioural model of the analog blocks, in runs made while designing.

A K_res count of 2,048 landings read K_res 0.04 to 0.09 step rms off, whatever order the fine code was
swept in, so cases at 30 and 56 ps taps missed 1/16 step. The count is now 16,384 landings, and the
sequencer steps the fine code in a pseudo-random order every four cycles, because a steady ramp dwelt
where the DCO crossed a multiple of f_REF.

In tracking, T_fine taken from 8 bins of 4 landings moved 1.1 % after a phase kick at FCW 30.75 with
40 ps taps, and with 56 ps taps 32 bins never filled because a bin was narrower than a TDC step.
Tracking now needs a full 1,024-cycle window with at least 8 landings in each of 16 phase bins, and
uses every landing of it, which brought a slow sweep at 56 ps taps from 1.4 % to 0.1 %. The first
window after a K_res count mixed readings of the old and new K_res and read T_fine 1.9 % short, so a
new K_res restarts the window.

The coarse step in lock never fired once the step was decided on the registered integrator, because
the integrator clamps at the end of the bank and the margin is capped there. The compares include the
threshold. A step size that rose before its valid flag could have been used stale, so both are
registered together.

In the dither's learning testbench the decoded time went stale whenever only the dither's shift or
K_res changed, because the decoding function read them as module variables and Icarus re-evaluated it
only when its arguments changed. The delays were learnt as 3, 5 and 14 sixteenths against 2, 4 and 8.
Every operand is now an argument of the function.

The monitor read nothing while the codes were held, because the phase detector realigned whenever the
loop was open. In hold it stays aligned.

At FCW 31.0005 with the dither off the phase error reached 0.061 UI in lock, past the lock detector's
0.05 UI. The product resets with the dither on, which gives 0.021 UI.

The DCO gain calibration held the previous codes for one cycle after its start while already asserting
busy, and it failed the whole calibration on a step that did not rise far from the chosen band. The
codes now load with the start, and such a step is only left out of the table.

Model bench
~~~~~~~~~~~

The figures in these notes come from the model bench's transistor runs (schematic) at tt, made while
designing.

The code-update coupling bench first read 2.19 MHz a fine unit, because the DCO was still rising by
about 3 MHz until 13 ns, inside the fit window. The first code step now comes at 14 ns and the fit
starts at 10 ns with a cubic trend.

In the impulse sensitivity transient the phase after each charge kick kept moving while the amplitude
recovered, and the mean sensitivity read about 20 % lower with 0.5 ns of settling than with 1.2 ns.
Kicks are 2.4 ns apart and the phase is read 1.2 ns after each.

``.noise`` at the cycle's bias points stopped with "input source has no AC value" until the source
that holds the tank nodes was given an AC magnitude. The output buffer's last stages sat at a rail at
the held crossing, so its noise is read at the self-biased first inverters only.

Benches and tools
-----------------

ngspice prints its accepted time points only with ``.options acct``, so the first benches reported
zero points. The run helper adds the option to every deck.

A deck with a 1 ps print step ran at a 1 ps maximum step, because ngspice takes the smaller of the
print step and a fiftieth of the run as its limit. The settle and loop decks give their maximum step
explicitly.

The settle deck ran twice when a ``.control`` section called ``run`` while ngspice was also given a
rawfile with ``-r``, and the second d_cosim saw no ports. The control section writes the rawfile and
ngspice runs without ``-r``.

No cheap way was found to limit the time step inside the settle bench's CKV windows alone. PWL
breakpoints cut the step to a tenth after each one (4.6 times the points), XSPICE breakpoints drop the
order to backward Euler each time (2.3 times), and a sine does not bound the step. The deck runs at one
maximum step of T/50, which costs about 640 points a reference cycle between windows.

The settle stand-in's ripple counter was caught mid-carry, because CKR lands about 10 ps after a CKV
rising edge at tt and each XSPICE stage takes at least 1 ps. COUNT read 128 for 160. Every bit now
toggles on CKV with AND-gate carries.

In the loop deck the logic's outputs are 0 at the operating point, so the coarse switch gates charged
through the 2 kOhm code source for about 20 ns and the operating point fell back to source stepping.
The code pins get initial conditions at the preset codes.

The whole loop deck at tt ran 3.9883 GHz in its lead-in, 37 fine codes below the target its presets
were read for, and about 38 codes off at ff, where the model's fine-bank centre then fell outside the
bank and the bench stopped. The DCO alone reads 2.8 MHz of this as settling over its first 20 ns. The
top level puts an estimated 10 fF of route on each side of the tank, which the dco bench and the
presets left out, and 5 fF across 1.3 pF is about 7.6 MHz. The dco bench now loads the tank as the top
level does.

TDC, third cut
--------------

The third TDC follows the plan's TDC section (double-tail samplers on nine taps, raw boundaries that
select stop and arm, a nine-stage start replica, the SUD pair from adjacent replica stages) in 990
devices. It is kept in the project's history on the side branch ``tdc`` and is not in the design,
because it does not yet read right. Figures are from design runs of its tdc bench at tt with 16
conversions and from single conversions at ss and ff.

Replica pulses closed within four stages, because the stages were too slow for 4 GHz pulses. The
stage is 2.5u/6u with 0.3u cross-coupling, which leaves the taps alternating 40.8 and 52.3 ps (14 %
spread against 5 %).

The TSPC start flip-flop's output node dipped to 0.18 V on clock edges before its arm and sent a
pulse down the slow line, which spoiled five of 16 rising conversions. Stage 3's pull-down races
stage 2's. A wider stage 2 and narrower stage 3 held the node above 0.81 V in a flip-flop deck at tt,
ss and ff, but a full conversion with that change never started, so it is open.

The copy of the selection path loses CKV pulses, so the falling start comes one or two DCO periods
late and falling residues read 0 in 12 of 16 conversions. Skewed sizes mend the rising path only.

The samplers settle 524 ps after their tap with data 0.1 ps from the tie (377 ps at 1 ps), which
needs m = 13 against the nine stages built. At ss the replica's pulses die and at ff the start
flip-flop fires early. The bench cost 6,953 CPU seconds for 16 conversions at tt.

An operating point held arbiters with both lines high and gmin stepping failed, because REF low
launched the SUD pair at t = 0. The SUD launch node gets an initial condition. The output buffer held
CKV still for about 0.8 ns when the tank stand-in started away from its common mode, so the window now
opens at a zero crossing.

A second attempt (988 devices, kept at commit 4dd50e4 on the side branch ``tdc2``) buffered the
sampler outputs, used one static master-slave flip-flop for start and stop, took m = 10 with the arm
four taps before the stop, gave both rails the same gate area and NAND gating, and gated the copy
path by the arm. Its tdc bench at tt with 16 conversions read worse than the first attempt: four
conversions could not be read, most starts came a period late or never, and every falling residue
read 0. In a scratch sampler deck that was not committed, the samplers still settle 408, 600 and
274 ps after their tap at tt, ss and ff with data 0.1 ps from the tie, because the losing input node stays at 0.8 V and holds the winner's reset device
on, and neither resizing nor a bleed device helped. Samplers that slow force long, heavily loaded
taps (53.4 and 48.9 ps, 7 % apart, ten-tap sums 17 % above the replica's delay), and those stages do
not carry 4 GHz pulses through a ten-stage replica and the copy path; at ss the replica's pulses die
in every variant tried. At ss the bench's tank stand-in keeps tt's common mode and swing, so CKV from
the output buffer is only 88 ps high and the gating leaves 55 ps. A single trial conversion cost 95 to
150 CPU seconds.

A study of the sampler alone, in the tdc bench's sampler deck (side branch ``sampler``, whose
``benches/tdc.py --sampler tdc_sampler_fast`` repeats the tt figures; ss and ff came from a scratch
deck that was not committed), found a
double-tail latch of 22 devices with a PMOS input stage on the other rail, its latch clocked by the
tap and its input nodes pulled to the rail about 75 ps after the tap, that settles 292, 434 and 204 ps
after its tap at tt, ss and ff with data 0.1 ps from its tie, on taps of 58.4, 81.4 and 42.4 ps, so
m = 7. Its clock load moves the tap by under 0.02 ps with its data, but its tie moves several ps
between one conversion and the next, likely because the input stage's tail node floats while the
tap is low, so it is not yet usable. Every latch tried hangs near mid-rail with little overdrive at
1.2 V (a regeneration time constant of 30 to 43 ps), and StrongARM variants did not settle near their
tie within 630 ps.

Vernier, sixteen arbiters an array
----------------------------------

The sixteen-arbiter Vernier (656 devices, an arbiter on every stage with NAND and NOR mutexes on
alternate edges and a holding latch each) meets 9.52, 13.33 and 6.72 ps with spans of 142.9, 199.9 and
100.8 ps at tt, ss and ff on its own bench. It belongs with the third TDC and is kept with it on the
side branch ``tdc``.

The first sizing gave 14 to 22 ps a step at tt, larger past arbiters the slow line had won, because
the slow line was too narrow for an arbiter on every stage and a losing input's stacked NMOS lightens
its line. The slow line is 0.76u/1.3u. The first step was about 5 ps short, because the driver shaped
the first tap's edge, so a lead stage now comes before tap 1. With wp = 2 wn on the slow line the
steps alternated 7.3 and 9.0 ps between rising and falling taps, and a 1.3u PMOS evens them.

An arbiter 0.1 ps from its tie took about 330 ps to decide, past the bench's 300 ps window, and the
bench read it as a failure. A run with an arbiter still deciding is repeated once, 600 ps longer.
Without initial conditions the holding latches start near mid-rail, so the cell has its own.

DCO with a filtered tail gate
-----------------------------

A DCO with about 1 MOhm and 10 pF on the tail gate, a start switch, a three times wider core and the
fine bus at 0.2 V through 10 kOhm is kept on the side branch ``dco``. It reads a start-up gain of
3.38, 2.25 and 4.72 at tt, ss and ff (code 0, coil resistance 30 % high) and -115.7 and -114.3 dBc/Hz
at 1 MHz at tt and ff (estimate), but its dco bench costs about 59 CPU minutes a corner and was run
whole only at tt, with 35 MHz of margin at the top of the range. It is not in the design, because the
closed-loop presets that measure the DCO after 20 ns would take the loop bench past CI's time.

Fractional multipliers on the PSP pairs misled the sizing (2.27 at ss against 1.94 with the same size
as real widths), so the pairs are sized by width and finger count only. A wider reference device lost
start-up gain and no current. Wider pairs pulled the range down to 3.45 GHz, and the fixed plates were
cut to 11 um. One transient over all codes drifted up to 77 MHz at ss after a coarse carry, because
the plates discharge through 180 kOhm a unit, so every code has its own run. A whole fine-bank step
settles for about 12 ns, which is the swing and not the bus, so the bench waits once per run.

A retuned version on the side branch ``dco2`` cuts the fixed plates to 9.3 um, because with 11 um the
top of the range was lowest at ff (4.064 GHz, from the wide pairs' MOS capacitance), and holds the fine
bias on 0.25 pF so the bus settles sooner after a code step. Its dco bench reads 3.662, 3.648 and
3.660 GHz to 4.319, 4.397 and 4.220 GHz at tt, ss and ff, overlap 0.591, 0.544 and 0.638, duty
50.87, 50.63 and 50.40 %, start-up gain 3.55, 2.37 and 4.94, in 1,390, 1,195 and 1,395 CPU seconds
(ss one commit before the last bench change), and the noise bench estimates -115.8, -115.8 and
-114.9 dBc/Hz at 1 MHz. Releasing the start switch before a window read 250 kHz low, one fine code,
because the tail's gate leakage drops 2.2 mV across the 1 MOhm resistor, so the switch stays open
from the operating point. CLKN settles for about 5 ns, so the duty is read in each run's later
window. It is still not in the design, because the closed-loop decks on it do not fit CI's time
(the last entry below).

Counter at the top of the range
-------------------------------

The counter bench runs the retiming flop and the counter at each corner's highest DCO frequency with
CKV through the output buffer's last driver stages. The first cut stops at ss with a count bit at
0.40 V at REF's falling edge. A redesign with a static output stage in the retiming flop and
full-cycle paths in the counter read 3, 5 and 5 wrong counts of 8 at ss, tt and ff, and is kept in the
project's history (on the side branch ``counter``), not in the design. When CKR lands in count 0 its
capture window opens on the same edge that closes it, so the upper count comes one short, and at tt
and ff CKR lands 110 to 152 ps after its CKV edge, later than the capture latch expects.

With real CKV edges at 4.27 GHz at ss the Johnson pair ran a five-state cycle, because its cross node
settled 122 to 210 ps after the CKV rise. Larger flip-flops closed the pair at 4.27 GHz but not at
4.45 GHz. A single-finger bench driver gave CKV 0.83 V at 33 % duty at ss, so the bench drives CKV
through the output buffer's own multi-finger stages.

A second redesign (side branch ``counter2``, commit 8f05bde) samples a and b on CKR itself, fires the
six upper captures once from a flag set at the first count 3 while CKR is high, and retimes with two
static master-slave stages. In a shorter scratch deck, not committed, it counted right at tt but read 6 or 7 wrong of 7 at
ss, with 11 to 17 CKR edges for 8 REF edges, because the slave that drives CKR reaches only about
0.71 V within CKV's low half cycle and sags back through mid-rail. On the way, a TSPC first stage gave
runt CKR edges (its output came 112 to 137 ps after the CKV fall), a static output of three stages came
157 ps after the fall, and a strong slave keeper pulled a 0.71 V CKR back down. The first cut stays in
the design. The counter bench ended in a traceback where a corner could not be read, and now prints
its reason and exits with 1.

Logic, third revision
---------------------

Correlating the phase error with the raw reading biased the T_fine adaptation by the DCO's own phase
error, and FCW 30.75 without the dither drifted T_fine 1.4 % in 1,500 cycles, because its four
landings keep fixed quantisation errors. T_fine adapts in lock only while the dither runs, so two
loop cases that start without the dither ended with T_fine 1.3 % off and were listed misses until the
K_res count set T_fine from the period in taps (see Power-up from the package presets).

The K_res window-edge case first caught nothing, because T_fine over K_res equals the DCO period over
the tap whatever the presets. The case drifts the DCO during the count. The residue tables ran two
cycles behind their inputs and the second sample after reset read -0.060 UI, so they are built one
cycle from their inputs.

Folding the DCO gain normalisation into the registered tap, residue and dither weights left the
filter as shift and add, but the whole part of the phase error now feeds a six-term sum, and the
per-cycle path is 171 generic gate levels against 138 before. This is open.

Timed with the kit's slow library before layout (`make logic-sta`), the path into the filter's flops
misses by 14.85 ns with two cycles of latency. Registering the decoded TDC times with their codes made
the half cycle after REF falling miss by 2.86 ns instead, because finding the tap, selecting its weight
and the three-term sum take about 6.5 ns against 3.85 ns, so it was taken back. Letting ABC buffer and
size the whole logic ran for 13 to 20 minutes without finishing, and mapping without buffering read
-36.5 ns with one flop driving 86 loads, so the estimate maps plainly and buffers in OpenROAD.

Power-up from the package presets
---------------------------------

The package's K_res and T_fine presets were the figures of a 22 ps chain (3.67 and 41.7). From them the
power-up sequence failed in the logic bench with the design's TDC (50.75, 71.38 and 36.39 ps taps, K_res
5.73, 5.36 and 6.07 at tt, ss and ff) and DCO. At each corner it ran four K_res counts and set
kres_fail, and the loop did not lock in 80,000 reference cycles. The count's window took the taps with
(tap + 1) K_res <= T_fine from the presets, taps 1 to 10, of which only about four lie inside a
period, so the even-hit check failed on every try. T_fine's phase bins, scaled by the preset period,
never filled, so T_fine stayed at its preset. With the tt figures as presets the window fits, but at
ss T_fine stays at 28.2 against 18.8 and the loop does not lock.

The count now starts by finding the period in taps from the CKV edges of 1,024 conversions, takes its
window from that, and sets T_fine to that period times the new K_res. Every corner and a start from the
22 ps presets at ss lock after one count. The presets are now the design's tt figures.

K_res from 16,384 landings scatters by about 0.8 % rms at ff. Over eight DCO offsets 37 kHz apart at
each corner (scratch runs of the logic bench's model, script not committed), K_res read 5.70 to 5.79
for 5.73 at tt, 5.31 to 5.41 for 5.36 at ss and 5.95 to 6.13 for 6.07 at ff, one of them more than
1/16 step from the model. The period in taps read within 0.6 % in twelve such runs. The scatter is
open.

Model bench
-----------

The coupling deck's operating point failed gmin stepping after about 8 minutes and source stepping
found it in about 1.5, so the deck skips gmin stepping. A cubic trend fitted before the f_REF line
took up a third of a two-cycle line, so the line and trend are fitted as one. The local fine gain
from two windows of one DCO run read 482.5 kHz against a bank mean of 258 kHz, because the DCO still
drifts after start-up, and the loop takes the bank's mean gain. The bus time constant that the
coupling fit gives (17 ns from three code steps) is not credible and is open.

Closed-loop benches that see a held loop
----------------------------------------

Loop and settle benches that count detection errors, take signs against the held code and start the
DCO from an operating point are kept on the side branch ``lockrows``. At tt the loop deck timed out
at 72.0 of 112.8 ns, because 50 points a DCO cycle still gives about 415 points a ns under trap's
error control, the same as at 100. The old DCO ran 11.8, 19.6 and 23.4 fine codes fast of its
presets in three lead-in cycles, because the fine bus floated at 4 uV in the operating point and the
presets are read from 2 ns, so the lead-in check would fail. The Icarus shim accepts a wrong node list
without an error and leaves the outputs in reset, so a test requires a valid sample from each width.

A second attempt on the retuned DCO (side branch ``lockrows2``) reads the presets from runs that
start the DCO as the deck does, at 120 points a cycle, and has two lead-in cycles. At tt its deck was
stopped at 81.5 of 102.4 ns, and its partial figures were read by a scratch script that was not
committed. The operating point failed gmin stepping and took about 740 s of source
stepping, and the deck ran at 525 points a ns and 0.10 CPU s a point, so the whole run would take
6,700 to 8,000 s plus about 13 minutes of presets, past CI's time. The DCO ran 13.3 and 12.6 fine codes
fast of its presets in the lead-in: 9.4 codes come from trap's step, because the preset runs at T/50
took 50 to 56 points a cycle where the whole deck takes about 121, and 3.2 from the whole deck, for
a cause not yet found. Over seven of the ten measured cycles the run read 0 count errors, 1 sign
error and 3 detection errors, the last from the present TDC's misreadings.

DCO at the slow, cold crossing
------------------------------

The dco bench's deck (bias, DCO, coil, outbuf, the ADC load and the 20 mV kick) was lengthened to 51
ns and run at ss with the temperature at -40 degC, a design run outside CI whose deck is not
committed. The DCO does not start at the lower coarse codes. At coarse 0 the tank decays from about
0.1 V to under 1 uV, and at coarse 64 to 6 mV. CLKP never switches, codes up to 96 stay silent, and
only 112 and 127 oscillate. IB_DCO there is 61 uA, and the largest trim does not start it. So the
DCO does not cover 3.90 to 4.10 GHz there and the PLL cannot lock there. The dco bench reads its
frequency 2 to 6.6 ns after its kick, where a decaying tank still rings, so its range rows passed at
ss (105 degC) while this case failed. This is open (pending row ``crossings``).

Detection in the whole deck at tt
---------------------------------

The whole transistor deck at tt was run for ten cycles from presets near lock with the shipped
logic, a design run outside CI whose comparison script is not committed. The logic's phase error,
aligned at its first reading, was compared with CKV against REF on the waveform. It differs by more
than two fine steps in 3 of the 10 cycles, by up to 0.15 UI, because of the TDC's reading error
(pending row ``tdc_error``). The typical detection row fails for this reason; the loop bench does
not yet print the count.
