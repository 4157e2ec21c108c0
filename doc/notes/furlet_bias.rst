furlet_bias
===========

Design
------

furlet_bias is a weak-inversion beta-multiplier with K = 4. MN1 is one unit
(W 8, L 4), and the four units of MN2 sit in parallel over a res_high_po_0p35
resistor of about 443 kohm (four segments of 110.4 um). MP1 and MP2 force equal
branch currents, so the resistor carries n UT ln 4, about 45 mV at tt, and each
branch carries about 100 nA. Both NMOS sides are cascoded (MC1, MC2) from VCASN,
and the diode of MN1 is taken at the cascode drain. The drains of MN1, MN2 and
the three output devices therefore all sit near 0.13 V. VCASN is the gate of a
long, narrow diode (MB) fed from a half-size PMOS copy (MPB, 75 nA). The PMOS
mirror is not cascoded because there is no headroom for it at 1.62 V (the PMOS
diode needs 1.09 V at ss_cold). At L 4 its gain is about 1900, so the 0.3 to
0.6 V difference between the two PMOS drains moves the current by less than 1%
over the supply range.

Each output is a copy of MN1 with its own cascode, and sinks its current from
the consumer's diode-connected PMOS.

In power-down, MPD pulls VGP to VDD, MND1 pulls VGN to VSS, and MND2 pulls
VCASN to VSS. The output cascodes are then off and every output is open.

Start-up
--------

The start-up compares two currents at DC and injects whenever the reference
runs below about a quarter of its value. It holds no state, so it does not
matter what EN did before, and it acts again after a supply dip.

MSA and MSN are identical NMOS units (W 0.5, L 16) on VGN. MSA has its source
on VSS, so it carries a fixed fraction of the MN1 current. MSN has its source on
NR, the top of the resistor, so it carries MSA's current times exp(-NR / n UT).
MSM1 (two PMOS units) and MSM2 (one unit) mirror half of the MSA current into
SENSE, and MSN pulls SENSE down. At the operating point NR is 45 mV and MSN
carries 0.55 nA against the 0.96 nA from MSM2 (bias_op, tt), so SENSE sits
within 25 mV of VDD, KICK is low and MK is off. When the reference current
falls, NR falls with it, MSN's share rises towards the full MSA current, and
MSN overtakes MSM2 once NR is about half its operating value (bias_threshold
puts this at 25 to 27% of IB_REG). SENSE then falls, the inverter MPI/MNI
drives KICK high, and MK pulls VGP down, which pushes current into both branches
until NR is back above the threshold.

The decision rests on two units of the same size on the same gate, and on a
2:1 mirror of identical units, so it does not move with the process corner.
Only NR sets it, and NR is the reference's own PTAT voltage. The margin at the
operating point is 1.71 to 1.77 (MSM2 against MSN, bias_op), and 2 at zero
current. With the kit's coefficient (3.36 mV um, taken for the PMOS units too),
the unit pairs scatter the ratio by about 5% (1 sigma), which is small against
either margin. The benches hold no mismatch.

The sense branch carries 2.5 nA at tt (1.9 to 3.4 nA over the corners). Once the
reference runs, MK carries only its off current, between 2e-6 and 2e-4 nA.

The very bottom of the range needs care, because there the sense currents
fall to femtoamperes. With VGN near 0 V, the off current of MSR still holds
SENSE low, so the start-up keeps asking for a kick. While VDD ramps, the gate
of MPI and the drain of MSM2 couple SENSE towards VDD. CS, a 3 um by 3 um MIM
capacitor of about 20 fF, holds SENSE low during the ramp, and MNI (L 2) keeps
the inverter threshold near VDD/2. In bias_ramp, KICK follows VDD up to 1.04
to 1.17 V, and then the reference takes over.

When EN is low, MSR holds SENSE low and MKE opens the MK path. KICK is then
high, so the next EN edge starts the kick at once, but no start-up device
carries current.

MK is long (L 16) to limit the kick. After an EN edge IB_REG peaks at 1.6 to
4.4 uA and is back within 5% after 3.7 to 7.4 us. The consumers see this
overshoot, as they saw the 2.4 uA peak of the previous latch (bias_startup,
tt).

Start-up devices:

======  =====================  =============================================
Device  Size                   Reason
======  =====================  =============================================
MSA     W 0.5 L 16             1.9 nA at tt, gm/ID 23.5 (nfet tt table at
                               L 8, same current per square)
MSN     W 0.5 L 16, source NR  same unit as MSA, 0.55 nA at tt
MSM1    2 x W 1 L 8            0.96 nA/um, gm/ID 17.4 at L 8, pfet tt
MSM2    1 x W 1 L 8            half of the MSA current
MSR     W 0.42 L 0.5           SENSE low in power-down
CS      MIM 3 x 3 um           holds SENSE low while VDD ramps
MPI     W 1 L 0.5              KICK inverter
MNI     W 0.42 L 2             KICK inverter, threshold near VDD/2
MK      W 0.42 L 16            kick on VGP, length limits the overshoot
MKE     W 0.42 L 0.5           no kick while EN is low
======  =====================  =============================================

Operating point (bias_op)
-------------------------

=========  ========  ========  ========
Node       tt        ss_cold   ff_hot
=========  ========  ========  ========
VGP        0.78 V    0.55 V    1.04 V
VGN        0.48 V    0.51 V    0.43 V
VCASN      0.65 V    0.68 V    0.61 V
N1         0.13 V    0.13 V    0.14 V
NR         44.6 mV   40.8 mV   50.7 mV
SM         0.99 V    0.75 V    1.26 V
SENSE      1.78 V    1.60 V    1.96 V
=========  ========  ========  ========

Results
-------

Figures from the block benches, schematic with wire-load estimates. The last
two columns are ss at 70 C with 1.62 V and ff at 0 C with 1.98 V. A dash means
that the deck was not run there.

==========================  =======  =======  =======  =======  =======  ==============
Figure                      tt       ss_cold  ff_hot   ss 70 C  ff 0 C   Deck
==========================  =======  =======  =======  =======  =======  ==============
each output (nA)            100.3    84.2     126.7    100.9    105.9    bias_startup
VDD, on (uA)                0.579    0.488    0.727    0.578    0.615    bias_startup
ref_settle_us               4.94     6.80     3.98     7.41     3.66     bias_startup
kick length (us)            2.52     4.18     1.80     4.80     1.46     bias_startup
IB_REG peak (uA)            2.71     1.70     3.71     1.61     4.35     bias_startup
injector, on (nA)           1.5e-5   1.8e-6   2.1e-4   1.0e-4   3.7e-6   bias_startup
sense branch (nA)           2.46     1.86     3.41     1.93     3.29     bias_startup
IB_REG, plain op (nA)       100.3    84.2     126.7    \-       \-       bias_op
op / EN-started copy        1.000    1.000    1.000    \-       \-       bias_op
ramp, final error (%)       0.00     0.00     0.00     \-       \-       bias_ramp
ramp, on from VDD (V)       1.13     1.19     1.07     \-       \-       bias_ramp
0.9 V dip, IB_REG min (nA)  8.2      -0.2     35.0     \-       \-       bias_dip
0.9 V dip, recovery (us)    3.9      5.7      0.6      \-       \-       bias_dip
0 V outage, recovery (us)   5.7      7.4      4.8      \-       \-       bias_dip
injects below IB_REG (%)    25.9     27.1     25.3     \-       \-       bias_threshold
VGN margin (mV)             57       50       66       \-       \-       bias_threshold
sleep_na                    0.022    0.018    0.049    0.030    0.025    bias_sleep
output change (%)           0.17     0.13     0.21     0.11     0.27     bias_outputs
99% knee (V)                0.096    0.091    0.108    0.110    0.089    bias_outputs
==========================  =======  =======  =======  =======  =======  ==============

The settling time runs from the EN edge until IB_REG stays within 5% of its
final value, and the kick length from the EN edge until KICK falls through
VDD/2. The recovery times run from the start of the supply's return until
IB_REG stays within 5% of its value before the dip, and the outage holds the
supply at 0 V for 200 us. The ramp takes the supply from 0 V to the corner's
value in 1 ms with EN tied to it, and compares IB_REG at the end with a second
copy started by an EN step. The output change is the
change in IB_REG as its drain goes from 0.3 V to VDD - 0.6 V. The knee is the
drain voltage at which the copy falls to 99% of its value at 0.6 V. The VDD
current includes the three outputs. Each deck prints an error line when a
measurement fails or a figure misses its limit: settling within 20 us, the
ramp and dip within 5%, the plain ``op`` above half of the started copy, and
the power-down current below 0.2 nA.

At tt the output current is 93.0 nA at 0 C and 111.4 nA at 70 C. It is
100.0 nA at 1.62 V and 100.6 nA at 1.98 V (bias_op). The spread between the
corners is the reference's own (UT over R), and it goes straight into the
consumers' bandwidth.

From the kit's coefficient (3.36 mV um), an output copy of 32 um2 against MN1
has sigma(dVth) of 0.84 mV, so at gm/ID 24 the copies scatter by about 2%
(1 sigma).

Start-up check
--------------

bias_threshold holds VGN with a source, sweeps it from 0 V past the operating
point with EN high, and finds the point where KICK falls. The source reaches
into the cell by its flattened node name (``xdut.vgn``). With VGN held, IB_REG
follows the sweep and the source current crosses zero where the reference sits
by itself, so the deck reports IB_REG at the release as a share of IB_REG at
that point. KICK is high at VGN = 0 V, and the deck fails if it is not.

The 0.9 V dip does not stop the reference. Its large gate nodes hold VGN for
the 10 us, and it recovers without a kick (KICK stays below 0.22 V). bias_dip
therefore also runs a second copy with the supply at 0 V for 200 us, which
drains the reference. There KICK reaches VDD and the reference is back within
5% in 4.8 to 7.4 us.

bias_op runs a plain ``op`` with EN high and no nodeset, and compares IB_REG
with a second copy that the transient starts by an EN step. bias_startup runs
from the operating point with EN low, which is the all-off state (IB_REG 1 to
5 pA before the edge).

Problems found on the way
-------------------------

Start-up acted on an EN edge only
   The previous start-up was a latch that set node X while EN was low and
   cleared it once the reference ran. A supply ramp with EN tied to VDD never
   set X. With that netlist, bias_ramp ended with IB_REG at 2.3 pA (tt), 1.2 pA
   (ss_cold) and 10 pA (ff_hot), and after 200 us at 0 V bias_dip left IB_REG
   at 36% of its value (tt) and off (ss_cold), and took 87 us at ff_hot. Its
   plain ``op`` in bias_op landed on the running state at all three corners,
   so bias_op alone would not have caught the fault. The start-up now compares
   currents at DC, as described above.

First comparator measured nothing
   The first sense compared a PMOS copy on VGP against MSN. Both currents
   follow the MN2 branch, so their ratio is the same at every current and the
   comparator could not tell a stalled reference from a running one. bias_ramp
   still passed, but only because the kick fired while the supply was too low
   to run the reference. MSA now gives the MN1 branch as the other side.

Narrow PMOS copy
   That first PMOS copy was W 0.5 L 16. In an operating point with a probe
   copy beside the cell, it carried 5.0 times its W/L share of the MP1 current
   at tt, 6.6 times at ss_cold and 4.3 times at ff_hot, so a ratio set by W/L
   was off by a corner-dependent factor. The ratio is now set by counting
   identical units, MSA against MSN and MSM1 against MSM2.

SENSE lifted by the supply ramp
   Without CS and with MNI at L 0.5, bias_ramp ended with the reference off at
   tt and ss_cold. SENSE floated up with VDD to 0.73 V, about 0.4 VDD, through
   the MPI gate and the MSM2 drain, which was above the inverter threshold, so
   KICK never rose. CS holds SENSE low during the ramp, and MNI is now L 2.

Overshoot of a short injector
   With MK at L 1, IB_REG overshot to 10.6 uA at tt after the EN edge, about
   100 times its final value (bias_startup). MK at L 16 brings the peak to
   2.7 uA, close to the 2.4 uA of the previous latch in the same deck, and the
   settling time stays under 8 us.

Singular matrix with MK at L 20
   MK at W 0.42 L 20 stopped bias_startup at ss_cold with a singular matrix at
   the MK source just after the EN edge, and bias_ramp found no operating point
   there. We did not chase the cause in the model and took L 16, which runs at
   every corner.

Simulator shunts at the bottom of the sweep
   With an earlier 3:2 mirror, bias_threshold found KICK low for VGN below
   0.2 V at tt and ss_cold. There the sense currents are below 1 pA, and the
   1 pS shunts that ngspice places across every junction (then two to VDD and
   two to VSS on SENSE) set SENSE near VDD/2 by themselves, above the inverter
   threshold. bias_threshold now sets gmin to 1e-15, so the kit's own leakage
   decides, and MSR's off current holds SENSE low down to VGN = 0 V at all
   three corners. With the default gmin the present cell passes too, with
   SENSE at 0.64 V (tt), 0.56 V (ss_cold) and 0.21 V (ff_hot) at VGN = 0 V,
   set by the shunts. The transient decks keep the default gmin, where the
   shunts charge CS with a few pA, far slower than the kick.

Resistor trimmed for the sense current
   MSN returns its 0.55 nA through the resistor, so the outputs fell to
   99.8 nA at tt with the previous four segments of 111 um. The segments are
   now 110.4 um, which gives 100.3 nA.

Trapezoidal ringing in the start-up bench
   The first bias_startup run at tt never found IB_REG inside its 5% band. The
   current alternated between -93 nA and +290 nA on successive time points,
   while its average was the correct 98.9 nA. This is trapezoidal integration
   ringing on the capacitive currents after the 10 ns EN edge. The benches now
   set ``.option method=gear``.

Resistor sized from the symbol's formula
   The res_high_po_0p35 symbol gives 589 + 386 L / 0.35 ohm, so 453 um was
   taken for 500 kohm. In the simulation that resistor was 452 kohm, and the
   reference gave 98.9 nA at tt. We size from the simulated value.

Top-level netlist
   xschem writes the top schematic with a commented ``**.subckt`` line, which a
   deck cannot instantiate. We netlist with ``--tcl 'set top_is_subckt 1'``,
   which keeps the kit's junction-area expressions (``lvs_netlist`` drops them).
