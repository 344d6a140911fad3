Jitter estimate
===============

The jitter row is an estimate from simulated sensitivities and device noise. ngspice has no periodic
noise analysis and its devices are silent in a transient, so we never read random jitter off a
transient. Instead model/noise.py simulates how sensitive the ring is to a small charge, what noise
every block's devices make at their real bias, and then carries each source through its path in the
linear loop of model/loop.py. The integrated jitter is taken from 10 kHz to 100 MHz at the output
frequency N × 250 MHz.

The model bench calls ``estimate(params, folder)`` after the fit, at its corner, with the decks built
on $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The same function runs outside signoff with the kit header
that benches/blockrun.py writes::

    python3 model/noise.py --params tests/cases/noise_params.json --corner tt --plot doc/phase_noise.png

It returns ``jitter_ps`` (the worst channel), ``jitter_ps_by_channel`` and ``sources_ps``, the
integrated contribution of every source at the worst channel, and writes noise.json with the
spectra into its folder.

The ring's own devices
----------------------

We use the cyclostationary form of "A general theory of phase noise in electrical oscillators"
(Hajimiri and Lee, section on cyclostationary noise sources). A noise current i(t) injected at a node
moves the phase by the integral of g(ω0 t) i(t), where g is the impulse sensitivity function (ISF)
divided by the node's largest charge swing, in rad/C. For each of the ring's eight nodes this gives a
free-running phase noise

    S_φ(f) = [ mean(g² S_white) + mean(g √K)² / f ] / (2π f)²

where S_white is the white noise current at the node and K / f its flicker part, both taken at each
point of the cycle, and the means run over one cycle. This is the paper's Γ_rms and Γ_dc form,
with the noise modulating function folded into the means, and it needs no separate value of q_max.

The ISF comes from 15 charge kicks of 2 fC into node out (about 1 % of the node's charge swing, and
1 fC gave the same ISF at tt) in one transient of the ring deck that benches/ring.py builds, at
vc = vref and at the band of the channel with the lowest loop bandwidth. That deck starts the ring
with its current kick and div2 in a legal state, as every ring deck does, and leaves out rshunt as
the fit's ring decks do (doc/model.rst). Each kick lands 4 + 1/15 periods after the one before, so the kicks step once through
the cycle. A short probe run gives the period first. We used 30 kicks before, and every other kick
of those runs gave the ring devices' share within 2.2 % and the total within 0.4 % at tt, ss_hot and
ff_cold, at half the run's length. Each kick's phase shift is read from the edges of outq against a reference run with
kicks of zero charge at the same times. The reference is needed, because the time step's own phase
errors at the kick breakpoints and the ring's slow drift were as large as the kicks' effect when
the edges were fitted to a straight line. Edges within 1.5 periods of a kick are left out while the
amplitude settles.

The noise currents come from .noise of the last stage at eight points of the cycle, taken from the
reference run: its inputs, outputs and tail node are held by sources at the voltages of that point,
and the current into the source on outp is the node's short-circuit noise current. ngspice reports
each device's flicker part separately, so the white part is the rest, read between f0/4 and f0.
The eight copies share nothing but ideal sources, so one .noise run on the sum of their eight
currents gives each device the same density as a run of its own, and each copy is read from its
devices' names. Every .noise run solves its own operating point, and the eight runs we had took
most of the deck's time.

Sources through vc and the tail
-------------------------------

The ring's tail (the filtered mirror from ibias, the vc device and its degeneration, and the enable
switch) and the bias block act on the frequency only through the tail current. We run .noise on the
ring deck with the ring's outputs held, read the noise current at out, and refer each of these
devices to vc by dividing by the gain from vc to that current. div2 is left out of this deck. With
its clock held still its dynamic nodes have no DC solution, which made the operating point fail at
ff_cold, and the held outputs keep it away from the tail in any case. The ring's filter on ibias
(480 kΩ, 20 pF) is in that deck, so the bias noise reaching the ring is filtered as in the circuit.
Each is then free-running phase noise Kvco² S_v / f².

Pumps, op-amp and R1
--------------------

A second deck holds three short circuits, each on its own bias block. The integration pump and the
lowpass pump have both switches on and their outputs held at vref, and we read the output noise
current. In lock both pumps are on only for the PFD's reset pulse, so their noise is scaled by the
pulse's share of the reference period (pfd_reset_ps from the fit). The op-amp drives R1 ‖ C1 and C2 as
in the loop, and we read the noise voltage on vc. Devices in the bias blocks are booked as bias
sources (R2-1 of the design review) and the rest to their block.

Dividers and detector
---------------------

Every fb rising edge starts at a rising ring edge and passes through thirteen switching nodes: six
in div2 (ckn, ckr, b, state, qb, q), four in div69 (bb, b, c, out) and three in the detector (dnset,
dnpass, dn). The reference edge passes three more in the detector (upset, uppass, up). Only the div2
edge that clocks div69's output edge matters, because div69 retimes on it.

One transient gives every crossing. The ring runs at the band of N = 16 at vc = vref into div2 and
div69 (set to N = 16), whose output drives the detector. The detector drives both pumps, which sit on
a bias block of their own with their outputs held at vref, and the reference comes through 1 kΩ.
After 3 ns we take the last dn and up rising edges and walk back along each chain, taking each node's
last crossing of vdd / 2 before the next node's, within 0.3 ns. A chain that does not switch in
that order fails.

For each crossing, a copy of the block is placed at the top level with every node held at its
voltage at that moment. The current into the held switching node is the conduction current I that
charges the node there, and .noise on that node gives its short-circuit noise current, white S and
flicker K / f. As for the ring's stages, one .noise run reads every copy on the sum of the held
currents. We integrate the white current over the time the edge takes from its rail to
vdd / 2, t = vdd / (2 × slope). The node's capacitance is C = I / slope, so

    σ_v = √(S t / 2) / C,  σ_t = σ_v / slope.

For example, 2e-24 A²/Hz on a node charged at 20 µA with a slope of 20 V/ns gives C = 1 fF,
t = 17.5 ps, σ_v = 4.2 mV and σ_t = 0.21 ps. The edges are independent and add in power. Each edge
is sampled once a reference cycle, so its white part has a one-sided timing density of
2 σ_t² / 250 MHz. The flicker part is slow against the edge and gives (K / f) (t / I)². The sum is
a timing error at the detector's input, which the loop treats as it treats reference phase noise:
(2π × 250 MHz)² times the timing density, shaped by N L / (1 + L). The transient and the held deck
take 0.4 to 0.6 CPU minutes a corner.

Output buffer
-------------

The output buffer sits after the loop, so its own timing noise reaches the fabric unshaped. Every
clk_out rising edge follows a rising outq edge through six switching nodes: the receiver (rn, ck),
the gate (n1) and the taper (n2, n3, out). The ring deck of the divider edges already drives the
buffer into 30 fF, so the same transient gives these crossings. We walk back from the last clk
rising edge as for the dividers, and the held copies of the buffer join the same .noise run.

Each edge has the σ_t of the form above, but it is sampled once an output cycle, so its white part
has a one-sided timing density of 2 σ_t² / f_out. Its flicker part is (K / f) (t / I)² as before.
The output phase noise is (2π f_out)² times the summed density, with nothing from the loop. For
example, 100 fs rms on every edge of a 4 GHz clock leaves √(2 × 100 MHz / 4 GHz) × 100 fs = 22 fs
inside the 10 kHz to 100 MHz band. Most of the buffer's share comes from rn, which a one-fin
inverter charges at about 14 µA at tt.

Loop shaping
------------

.. list-table::
   :header-rows: 1

   * - Source
     - Path
     - Shaping of S_φ at the output
   * - ring devices, ring tail, bias into ring
     - free-running phase noise
     - 1 / (1 + L)
   * - cp_int, bias into cp_int
     - current into vc, 1 / (s (C2 + Cp))
     - input-referred, N L / (1 + L)
   * - cp_lp, bias into cp_lp
     - current into vg, R1 ‖ C1 times the op-amp and C2 / (C2 + Cp)
     - input-referred, N L / (1 + L)
   * - op-amp, R1, bias into op-amp
     - voltage on vc
     - input-referred, N L / (1 + L)
   * - dividers and detector
     - timing error at the detector's input
     - input-referred, N L / (1 + L)
   * - receiver and buffer
     - timing error at clk_out
     - none, the buffer is outside the loop

A source on vc is referred to the detector's input by dividing by Kpd Z(s). With a fit.json the
loops come from loop.fitted_loop at the corner's temperature for both halves of the tracking
window, and each channel takes the half with more jitter. The integration is exact for a power law
between grid points, and the rms jitter is √(2 ∫ L(f) df) / (2π f0).

Results
-------

These runs use the parameters in tests/cases/noise_params.json, made by hand from the README's
oscillator and loop figures (band codes near 3.0 to 4.5 GHz, gain proportional to frequency, the
pump current over temperature, the nominal filter at the corner's rscale and cscale), not from a
fit. They were run with ``python3 model/noise.py --params tests/cases/noise_params.json --corner``,
which builds the netlist from spice/, at each corner with the output buffer's receiver in place.
Every deck is on transistors and every figure is an estimate from simulated sensitivities and
device noise, in ps rms from 10 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - ring devices
     - 0.82
     - 1.22
     - 0.61
   * - ring tail
     - 0.43
     - 0.33
     - 0.51
   * - bias into ring
     - 0.02
     - 0.02
     - 0.02
   * - cp_int
     - 0.40
     - 0.31
     - 0.52
   * - cp_lp
     - 0.30
     - 0.21
     - 0.35
   * - bias into pumps
     - 0.03
     - 0.02
     - 0.03
   * - op-amp
     - 0.23
     - 0.18
     - 0.24
   * - R1
     - 0.17
     - 0.13
     - 0.19
   * - bias into op-amp
     - 0.41
     - 0.32
     - 0.49
   * - dividers and detector
     - 0.22
     - 0.30
     - 0.16
   * - receiver and buffer
     - 0.06
     - 0.10
     - 0.04
   * - total, worst channel
     - 1.19
     - 1.41
     - 1.18
   * - divider and detector edges at the detector's input (fs rms)
     - 808
     - 1365
     - 537
   * - receiver and buffer edges at clk_out (fs rms)
     - 243
     - 384
     - 163
   * - ring band simulated (code, GHz)
     - 73, 2.83
     - 54, 2.45
     - 105, 3.24
   * - ISF rms and dc (rad/fC)
     - 0.00176, -0.00087
     - 0.00192, -0.00085
     - 0.00155, -0.00081
   * - CPU (min)
     - 1.83
     - 1.99
     - 1.67

The model bench runs the same estimate on its own fit at each corner, at the band of the channel with
the lowest loop bandwidth. In the signoff run on a clean clone of commit 83bbc44 (the ring's
reference chain sized for matching; transistor decks, estimates in ps rms from 10 kHz to 100 MHz,
worst channel) it gave the table below. The ring tail's share is under half the ring devices' at tt
and ss_hot and 0.6 of it at ff_cold. Before the chain changed, the same bench gave totals of 1.72,
1.73 and 1.77 ps (clean-clone CI run of commit 0542bdc), with the ring tail the largest source.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - ring devices
     - 0.80
     - 1.04
     - 0.62
   * - ring tail
     - 0.37
     - 0.34
     - 0.38
   * - bias into ring
     - 0.02
     - 0.02
     - 0.02
   * - cp_int
     - 0.36
     - 0.34
     - 0.40
   * - cp_lp
     - 0.26
     - 0.24
     - 0.25
   * - bias into pumps
     - 0.02
     - 0.03
     - 0.02
   * - op-amp
     - 0.19
     - 0.19
     - 0.17
   * - R1
     - 0.14
     - 0.13
     - 0.13
   * - bias into op-amp
     - 0.35
     - 0.33
     - 0.35
   * - dividers and detector
     - 0.21
     - 0.30
     - 0.15
   * - receiver and buffer
     - 0.05
     - 0.08
     - 0.05
   * - total, worst channel
     - 1.10 (N = 18)
     - 1.28 (N = 18)
     - 0.97 (N = 12)
   * - ring band simulated (code, GHz)
     - 25, 4.45
     - 2, 4.47
     - 120, 2.99

The buffer's edges add under 0.01 ps to the totals. The receiver's devices in every ring deck and the
six held copies cost 0.11 to 0.16 CPU minutes a corner, most of it in the ring decks.

The dividers and the detector add 0.16 to 0.30 ps, inside their 0.5 ps budget. The detector makes
most of it (730 of the 800 fs at its input at tt), and dnset and upset most of that, because each is
pulled down by a stacked pair of two fins and crosses at only 24 to 30 V/ns. The loop passes the
input timing error to the output only within its bandwidth of a few MHz, while the error is spread
up to 125 MHz, so about a quarter of it remains once integrated.

With gains proportional to frequency, Kvco/N is the same on every channel, so the four channels
agree within 0.01 ps and the worst is picked by rounding. The ring's own devices are the largest
source at every corner. Most of the ring tail's share is the thermal noise of the ring's filter
resistor (480 kΩ into 20 pF and Nmir's 2 pF of gate), whose pole near 15 kHz leaves it little above
the loop's bandwidth, and the rest is Nmir's own noise. The diode on ibias carries 0.73 mA for its
matching and feeds Nmir through 8.84 : 1, so its own noise and the bias block's are small. With the
old 2-fin diode, its 2700 : 2 mirror and 160 kΩ into 10 pF, the ring tail gave 1.51 ps at tt in the
same run. The bias share into the op-amp is mostly the noise of vref's resistive
divider (two 150 kΩ halves and 25 kΩ into 1 pF), which the op-amp copies onto vlp, and a smaller
resistance ahead of a larger capacitor would lower it.

The ISF's dc value is about half its rms value, because a kick on one side of a pseudo-differential
stage also moves its common mode, so the flicker noise of the ring's own devices is converted
strongly as well. The tail deck holds the ring's tail node at 0.24, 0.20 and 0.27 V at tt, ss_hot
and ff_cold, against a mean of 0.25, 0.22 and 0.28 V in the running ring.

Assumptions
-----------

- Every ring node has the ISF and noise of out. out carries the divider and buffer loads, so this
  leans slightly to the heavier node.
- The ring's noise is simulated at one band and scaled by (f / f_ring)² to the other channels,
  as for a ring of the same power.
- The tail and bias noise are referred to vc at one held point of the cycle, not averaged over it.
- Sources from different decks are added in power. The bias core is in every deck, so its
  contributions are in truth correlated. They are small against the ring's own.
- The pumps' noise is white-gated by the reset pulse. Their off-state leakage noise is left out.
- The dividers' and the detector's edges are taken at N = 16 and the same timing density is used
  for every channel. div2's AC-coupled input cin is left out, because almost no conduction current
  charges it. Its noise is about kT/C on 20 fF, 0.45 mV or 30 fs on its 14 V/ns edge at tt.
- The output buffer's edges are also taken at the band of N = 16, and each channel samples them at
  its own output frequency. The buffer's AC-coupled input cin is left out for the same reason. Its
  noise is at most kT/C on 10 fF, 0.62 to 0.69 mV or 39 to 64 fs on its 11 to 16 V/ns edge, even
  if all of it lay inside the band.
- Each edge integrates its node's noise current from the rail to vdd / 2 at the slope of the
  crossing. This is the usual first-order form, and it leans to more jitter where the edge is not
  a ramp.

The figure doc/phase_noise.png shows the phase noise by source at tt for the worst channel, drawn by
model/noise.py's plot function from the noise.json of the model bench's tt run in the signoff run
above (commit 83bbc44).
