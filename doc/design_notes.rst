Design notes
============

Each note records one failure met while the first circuit was brought up: what failed, the cause
and the fix. Figures are from the schematic, at the corner named, from ``signoff sim`` runs of the
benches in ``benches/``.

Servo resistor into the bias diode
----------------------------------

A first servo tied x to the fvf bias diode through 100 kohm, so that x was a resistive node above
the hold. During power-up x sat near the output while M5's gate was still low, and up to 6 uA
flowed into the 1 uA diode. The replica then pulled M5's gate lower still, and x stayed at 1.5 V
instead of near 1 V for the whole 50 us hold (power, typical). The resistor was removed. M24's gate
now takes x through a divider (230 kohm to the hold node, 920 kohm and 10 pF to vss), so x is
M24's diode at dc and no current flows into any bias node.

Light-load phase margin with a free x
-------------------------------------

With a slow hold on M24's gate, x was a high-impedance node up to the main loop's crossover. gm5
then added straight to the amplifier's transconductance and the phase margin at 0.1 mA fell from
52 to 41 degrees (stability, typical). A larger or smaller M5 made it worse. Handing M24 four
fifths of x above 17 kHz makes x a node of about 30 kohm. C1 then feeds the gate a current that
rises with frequency, which adds phase lead, and the margin came back to 56 degrees.

Slow nmos cascode bias at power-up
----------------------------------

The nmos cascode gates (3.5 pF with a 2 pF bypass) were charged by 1 uA, so the amplifier could
not sink until the input passed about 2.3 V. Meanwhile the slew-boost pair was biased before its
thresholds, fired upward, and lifted the gate to 1.5 V while the output was still rising. The
output collapsed to zero for 200 ns and power-good rose four times (power, typical). The bypass
was cut to 0.2 pF, the cascode bias raised to 4 uA, and the boost tail is now fed from the
folding-source bias, like its thresholds.

Slew boost during the power-up ramp
-----------------------------------

With a dead zone of about 50 mV the boost fired up and down in turn while the output came into
regulation, and the overshoot reached 237 mV (power, slow). Narrowing the dead zone made it
worse (759 mV at typical), and widening it to about 100 mV gave 65, 76 and 142 mV at typical, slow
and fast. Load steps do not depend on the boost (the undershoot moved by less than 1 mV). With the
divider feedforward and the 3 uA folding bias below, the overshoot is 41, 23 and 120 mV. The
remaining overshoot at the fast corner is the main path slewing the gate, which lags its held
source-gate voltage by 0.50 V once the output first reaches 1.782 V (gate_lag_mv). That row stays
open.

Supply rejection at 100 kHz
---------------------------

At 100 kHz the gate must follow the input, while C1 ties it to x, which is ground-referred. The
current for C1 comes from the loop's error, so the rejection is about the amplifier's
transconductance times the divider ratio, over the angular frequency times C1. With 5 pF and an
8 uA tail it was 19.5 dB at the slow corner. A capacitor from the input to the gate does not help,
because the gate then already follows the input. C1 was cut to 2.5 pF and the tail raised to 11 uA,
which gave 27 to 30.5 dB (psrr, three corners). The undershoot moved by under 3 mV.

Divider feedforward and the heavy-load margin
---------------------------------------------

The amplifier's inputs load fb with about 1.5 pF, a pole near 2 MHz with the divider's 50 kohm.
Start-up current into that capacitance also lifted fb and the power-good taps by up to 120 mV and
made power-good rise early. 3 pF from vout to fb makes the divider flat with frequency, but the
crossover moved up onto the amplifier's mirror pole and the phase margin fell to 38 degrees at
0.1 mA and 40 degrees at 20 mA (stability, typical and slow). A direct 1 pF Miller capacitor from
vout to the gate brought the margins to 53 and 69 degrees or more. It ties the gate to a quiet node
as C1 does, so C1 went down again to 1.5 pF to keep 27 dB at 100 kHz (psrr, slow).

The gate-coupled path still matters at that size. With C1 cut to 50 fF the light-load margin fell
to 35 to 44 degrees and the undershoot grew by 13 to 24 mV (stability and load_step, three corners).

Power-up dip at the slow corner
-------------------------------

At ss and -40 C the amplifier's pmos cascode bias follows the input ramp too slowly near 2.1 V,
so the cascodes are off, the mirror starves and the amplifier can only source. The gate rises too
far and the output dips to about 1.46 V at 6.5 us of the ramp, which makes power-good fall and rise
again (power, slow). Three attempts were made. A 3 uA folding-source bias (from 2 uA) cut the slow
overshoot from 44 to 23 mV and is kept, but the dip stayed. A 3 uA pmos cascode bias (from 1 uA)
kept the dip and raised the typical overshoot to 130 mV, so it was undone. Moving the pg_rise tap
by one unit trades the slow corner's threshold against the typical one's. The rows pgood_rises_once
and pgood_rise_threshold stay open.

Amplifier current over its budget
---------------------------------

The amplifier was planned at 60 uA. It draws 78 uA at typical (ea_block): an 11 uA tail, 28 uA in
each folding source so that the mirror stays fed during the power-up ramp, 4 uA for the nmos
cascode bias and 8 uA for the boost's feed and tail. The comparator draws 6.7 uA against 10 uA
planned, and the whole regulator 107.7 uA against the 120 uA limit (iq, typical).

Bias current spread
-------------------

The beta multiplier's current follows absolute temperature over resistance, and the high-resistance
corner is also the cold one. The outputs move from -33% (slow, 1.7 V) to +35% (fast, 3.6 V) around
nominal, beyond the 25% first aimed at. Every block was sized for that range and the rows are met at
each corner, so the bias was kept. An opposite-trending branch would bring it inside 25% at the cost
of the constant-gm behaviour.

Redirection in ngspice control lines
------------------------------------

A comparison written with ``>`` in a ``let`` or ``while`` line is taken by ngspice as output
redirection, which gave wrong counts and wrote stray files named after the level. The measurement
include files use ``gt``, ``le`` and ``lt``.

Guard rings shared between fingers
----------------------------------

The first drawing of the core placed the fingers so that neighbours shared one guard ring. LVS
matched, but both DRC decks failed (``signoff run signoff/eldrail_core.toml --only drc,lvs``):
the n+ implant marks (hvntm) of neighbouring nfet fingers stood 0.68 um apart against 0.7 um
(170 places in KLayout, 347 in Magic), the ring contacts of fingers of different widths lay over
one another at an offset (licon spacing, 134 places), the poly resistor units at a 2.0 um pitch
broke rpm spacing (33 places), and contacts centred on the resistor pads fell off the 5 nm grid.
Each finger now keeps its own ring, 0.3 um from the next, and the gap is filled with tap and its
implant so that the rings still form one body contact. The resistor pitch is 2.2 um, and every
terminal is snapped to the grid. Both decks are clean.

Magic's MIM generator stops at 30 um a side, so Cc (38.7 um), the replica hold capacitor (50 um)
and the servo capacitor (70.7 um) are now 2, 3 and 6 square units in parallel (27.31, 28.79 and
28.75 um), sized to the same area and perimeter capacitance.

Wiring of the drawn core
------------------------

The first drawing ran every net on met3 tracks above its row into met4 trunks at the block's left
edge. The gate ran about 600 um from the output cascodes to C1 and Cm, and x about 263 um.
Extraction gave 4.66 pF of wiring capacitance in all, 449 fF of it on the gate (117 fF to vss and
68 fF to x). With that core in the regulator the supply rejection at 100 kHz fell from 26.95 to
26.53 dB against 26 dB (psrr, slow), and the load-step undershoot rose from 143.4 to 156.4 mV
(load_step, fast).

C1 and Cm are now placed at the end of the pmos cascode row, M5 beside C1, and M24 and rs in the
row below. The gate and x have their own wires and never reach the trunks. The gate runs on met4
straight across the drain strips of the nmos and pmos output cascodes, which it reaches through a
via stack on each strip, and ends on the bottom plates of Cm and C1. x leaves C1's top plate
through its lower edge, runs on met4 in the gap under the row to the M5 drains and drops onto a
met3 track over the M24 rings. rs is drawn as ten units of 24.8 um so that it fits the M24 row.

In the resized core the gate run also takes the drains of the clamp source (xlimit_source) at the
end of the pmos cascode row and of the start-up pull-down on the gate (xstart_gate) at the end of
the nmos cascode row. The clamp's sense device (xlimit_sense) is placed beside the clamp source, and
a met4 spur drops from the run to its lower gate contact. Cc is placed at the end of the nmos mirror
row, next to the cascodes that share casc. A net whose terminals all lie in one row keeps to its
track above that row and gets no trunk. h has its own wire and start stays within one row, for
the reasons given in the notes below.

Magic counts the met4 of a MIM's top contact over the met3 plate as wiring (84 aF/um2). That was
the 68 fF from the gate to x across C1, and 46 fF to vout across Cm and 133 fF between vout and
casc across Cc. The MIM units are now drawn with their top contact over a tenth of the plate (ccov
10 in Magic's generator). The plate areas and the extracted MIMs are unchanged.

The figures come from ``signoff extract signoff/eldrail_core.toml``, capacitance only, in fF.

=================  ==============  ========
net                first drawing   rerouted
=================  ==============  ========
gate, to vss       117             82
gate, in all       449             278
x, to vss          25              17
x, in all          115             40
all nets           4,660           4,062
=================  ==============  ========

The gate stays above the 150 fF aimed at. Most of what is left arises inside the unit devices,
where the drain strips of the output branch lie beside the cascode gates (36 fF to bias_ncascode,
16 fF to bias_pcascode), the neighbouring sources (35 fF to casc, 24 fF to fold_out) and the pmos
wells (39 fF to vin). Shorter drain contacts would cut it, at the cost of series resistance in the
cascodes, and were not tried.

Regulator with the rerouted core
--------------------------------

With the rerouted core in the regulator the supply rejection at 100 kHz rose from 26.53 to 26.80 dB
(psrr, slow), but the load-step undershoot stayed at 155.8 mV (load_step, fast), against 156.4 mV
with the first drawing. The light-load phase margin fell from 51.9 to 48.5 degrees and the servo's
from 104.1 to 99.7 degrees (stability, typical, first drawing and rerouted core). The same run with
the MIM units' full top contacts gave 48.6 and 100.0 degrees, so the loss comes from the new wiring
and not from the MIM contacts. Its cause is not found yet, and the slow and fast corners of
stability were not run on the rerouted core.

Power-good taps set for the comparator's delay
----------------------------------------------

The pg_rise and pg_fall taps sat one unit off their nominal places (units 76 and 79) so that the
readings on the 10 us ramp, which include about 40 ns of comparator delay, fell inside their
windows. The static thresholds were then 1.6954 V for the rise, below the 1.70 V limit, and
1.6367 V for the fall (pgood_block, typical, output ramped at 5 mV/us). The taps went back to units
75 and 80 (1.728 V and 1.620 V), and the comparator's delay was cut instead (see the notes below).

Idle pair pulling the thresholds together
-----------------------------------------

The keep devices hold about 0.2 uA in the idle pair so that its source stays near its working
level. That pair always votes against the one in charge, so the static rise fell to 1.715 V and the
static fall rose to 1.633 V with the taps at 75 and 80 (pgood_block, typical). The keep devices were
lengthened to 20 um (about 20 nA). Together with a smaller regeneration capacitor and a wider first
inverter, which do not act on a slow ramp, this gave 1.725 V and 1.625 V.

Comparator delay with large devices
-----------------------------------

The fall delay was 42.9 ns at typical, 38.8 ns at slow and 46.8 ns at fast (pgood_block). The
64 um2 input devices load the taps, and o1 can only move as far as the clamp's current allows,
which is about 0.15 uA near balance, through the gates of ten 8 um2 mirror units and the clamp.
Quarter-area load units and clamp with 16 um2 input devices gave 20.3 ns at typical with the fall
tap at unit 80 (pgood_block fast fall, typical).

Comparator delay with more tail current
---------------------------------------

With the tails at 5 uA and the sink at 4 uA, the fall delay was 19.0 ns (pgood_block fast fall,
typical). o1 still had to pass through the clamp's low current near balance, so it moved little
faster.

Comparator delay with a short sink
----------------------------------

A 0.5 um sink with a 5 uA tail and an 8 fF capacitor from o2 to the mirror gate gave 7.1, 12.1 and
2.7 ns (pgood_block, typical, slow and fast). The short sink draws far more than its ratio at
3.3 V, so the comparator took 21 uA at typical and 26 uA at fast, and the static fall rose to
1.645 V at fast because the sink overpowered xgain before the pair was balanced. It was dropped.

Pull-down on o2 from o1
-----------------------

An nmos from o2 to vss with its gate on o1 (1 and 2 um wide) was tried to speed up the fall of o2.
While power is good o1 sits near the nmos threshold at typical and fast, and with the regeneration
capacitor the stage oscillated: 6 to 32 rises and 34 to 44 uA of supply (pgood_block, typical and
fast). It was removed.

Comparator delay with a doubled sink
------------------------------------

A 6 uA sink at 2 um length, with xgain doubled to keep the balance, gave 21.6 ns at typical and
cost 3 uA (pgood_block). o2 then fell faster, but o1 still rose at about 15 mV/ns near balance, so
xgain turned off late. It was undone.

Comparator matching against its speed
-------------------------------------

With 16 um2 input devices and 2 um2 load units the falling threshold spread to 1.5965 to 1.6462 V,
mean and 3 sigma of 30 samples, and missed pgood_fall_threshold at fast (power). The static fall
had a sigma of 6.5 mV (pgood_block, fast, 20 samples). Larger devices help the spread and cost
delay, as the table shows (pgood_block, static fall sigma at fast from 20 samples, fall delay at
typical).

============================  ===========  =========
input devices, load units     sigma (mV)   delay (ns)
============================  ===========  =========
16 um2, 2 um2                 6.5          23.0
32 um2, 2 um2                 5.4          29.8
16 um2, 8 um2                 5.2          32.6
32 um2, 8 um2                 4.1          38.7
24 um2, 2 um2, 5 uA tails     5.6          23.5
============================  ===========  =========

The last line was kept. The 5 uA tails bring the rise reading on the 10 us ramp back to
1.7485 V at typical from 1.7554 V with 3 uA tails (power), and the comparator draws 8.1 uA.

Fall delay still over its limit
-------------------------------

With the devices above and the regeneration capacitor the fall delay is 23.5, 22.7 and 25.2 ns
(pgood_block, typical, slow and fast) against 10 ns. The tap reaches the reference 4 to 6 ns after
the output passes 1.62 V, because the 43 kohm tap drives the input gate and 20 fF of wiring. The
rest is o1 rising through the clamp's low current near balance. The falling threshold is unchanged
by the delay at the power bench's slope of 0.27 V/us. A stage whose swing at o1 is bounded near
balance, or a larger bias current at o1, is the next step.

Rise threshold spread on the power-up ramp
------------------------------------------

The rise on the 10 us ramp reads 22 to 25 mV above the static rise (pgood_block, three corners),
because o1 sits near vin while power-good is low and must come down through the clamp, about 70 ns
at 0.33 V/us. With a sigma of about 5 mV the rise reads 1.7329 to 1.7642 V at typical and 1.7273
to 1.7629 V at fast, mean and 3 sigma of 30 samples (power), above the 1.755 V limit of
pgood_rise_threshold_mismatch. At slow it reads 1.6836 to 1.7153 V, inside the power-up dip.

Input devices of the same area at w/l 1.5
-----------------------------------------

Of the input loading that delays the fall tap, about 1.6 ns is Miller capacitance across the fall
input's drain overlap and about 1.4 ns its gate. The divider alone with 20 fF reaches the tap
crossing 1.8 ns after the output passes 1.62 V, and 4.9 ns with the comparator on it (transient of
the divider and comparator at 1.8 V, typical). Input devices of w=6 l=4 keep the 24 um2 and halve
the overlap and drain area. The fall delay became 21.1 ns (pgood_block, typical), with the static
rise at 1.7196 V and the static fall at 1.6263 V. The row stays missed, so the devices went back to
w=12 l=2.

Push-pull second stage
----------------------

The fixed 3 uA sink on o2 was replaced by a copy of xgain on the mirror gate (xgain_ref, w=2.5
l=0.5) feeding an nmos mirror (two w=6 l=2 devices) onto o2. o2 then switches where o1 meets the
mirror gate, and its pull-down grows with the input instead of holding 3 uA. The fall delay became
18.5 ns and the static rise 1.7306 V (pgood_block, typical). o1 still had to rise about 0.3 V
through the clamp after the tap crossed, so the row stayed missed and the sink went back.

Push-pull second stage with w/l 1.5 input devices
-------------------------------------------------

Both changes above together gave 15.8, 18.0 and 14.2 ns of fall delay (pgood_block, typical, slow
and fast). The rise on the 10 us ramp then read 12.1, 5.7 and 11.2 mV above the static rise
(1.7312, 1.7294 and 1.7378 V) instead of 22 to 25 mV. It was not kept, for two reasons. The static
fall moved up to 1.6316, 1.6277 and 1.6371 V, which leaves the fast corner about 8 mV from the top
of pgood_fall_threshold before any mismatch. The short xgain_ref also conducts well above its share
of the mirror current while power is good, because the mirror gate then sits only about a threshold
below vin, so the comparator drew 11.7 uA at typical and 13.5 uA at fast against 11 uA. A 1 um long
xgain_ref, alone or with xgain, cut the draw to 5.7 uA but raised the delay to 34.3 and 30.7 ns
(pgood_block, typical), because xgain and its copy then no longer match in threshold and length
modulation.

The rows pgood_fall_delay and pgood_rise_threshold_mismatch stay open. The attempts point to the
same limit. After the tap crosses, the input pair's current grows at about 70 uS times 1.7 mV/ns
and must move o1 (about 26 fF in an ac run of the comparator at 1.8 V, typical) by some 0.3 V, which
takes about 14 ns. A stage that holds o1 near the mirror gate in both states needs a clamp referred
to vin with much less than a threshold of offset, which the g5v0d10v5 devices cannot give at 1.8 V
of input.

Amplifier swing at the top of the range
---------------------------------------

The amplifier must keep its gain with the output 0.35 V below its supply. With folding sources of
47/8 um at 28 uA (0.45 to 0.5 V of saturation voltage) and a weak diode for the pmos cascode bias,
the gain there was 10.8, 17.5 and 7.4 dB (ea_block, typical, slow and fast). The folding sources
are now 270/2 um, which leaves 0.09 to 0.12 V of saturation voltage, and both pmos gate biases come
from one chain: a copy of a folding source and of its cascode at one ninth of the current, with
0.17 to 0.2 V across a resistor between the two gates. The copy's drain voltage is then the folding
sources' own, 0.21 to 0.23 V at the three corners (operating point of the amplifier alone at
out = 1.0 V, an ngspice run outside signoff).

Even so, the gain at the top of the range stayed at 44 to 49.5 dB at the fast corner with the 11 uA
tail, for folding sources from 240/4 to 720/4 um. At 85 C the weak-inversion cascode needs about
0.12 V, and the folding source saturates only gradually above its saturation voltage, so the output
resistance at the top cannot exceed about 4 Mohm. The gain came within the 50 dB row only with more
transconductance (see below).

Substrate current in long pmos cascodes
---------------------------------------

Pmos cascodes of 690/1.5 um, tried for more gain at the top of the range, took the gain at
out = 1.0 V from 66.5 to 46.5 dB at typical and to 38.5 dB at fast (ea_block). The kit's model
gives these devices enough substrate current at 2 V across them to add about 0.4 uS at the output.
At l = 2 the loss showed at the slow corner (51 dB). The cascodes stay at l = 1.

Gain at the bottom of the swing
-------------------------------

With the output at 0.35 V the gain was 39.2, 54.0 and 34.6 dB (ea_block, three corners), because
the nmos cascode bias held casc near 0.33 V and left the output cascode in triode. The cascode bias
diode went from 3/4 to 16/4 um, which puts casc 0.05 to 0.1 V above the mirror's saturation
voltage. A wider and longer nmos cascode (900/1.5 um) added 1 to 2 dB at the bottom at the fast
corner but cost 2 degrees of phase margin at 0.1 mA (stability, typical), and the cascode stays at
600/1 um.

Transconductance and the light-load margin
------------------------------------------

The gain at both ends of the swing rises with the input pair's tail, but the phase margin at 0.1 mA
falls by about 2 degrees for each uA, because the amplifier's path outweighs the capacitive paths
(C1 through x, Cm and Cc) up to a higher frequency. With the 3 pF Cc and the 600/1 um nmos cascode,
tails of 11, 13 and 14 uA gave 51.8, 47.8 and 45.8 degrees, and with the 900/1.5 um cascode, 16 and
20 uA gave 39.8 and 32.7 degrees (stability, typical). A larger Cc carries the phase lead back, and 5 pF
with a 15 uA tail gives 48.3 to 48.8 degrees at 0.1 mA and 60.6 degrees or more at 20 mA
(stability, three corners). At a 16 uA tail, 5.5 and 6 pF gave the same margin (46.8 degrees,
stability, typical), so Cc stays at 5 pF. The gain at the top of the range is 56.2, 61.0 and
51.1 dB and at the bottom 54.9, 56.5 and 52.0 dB (ea_block, three corners). The larger
transconductance also took the supply rejection at 100 kHz from 27.0 to 30.0 dB at the slow corner
and the load-step undershoot at the fast corner from 143 to 105 mV.

Power-up bias sequence at the slow corner
-----------------------------------------

At ss and -40 C the bias block's current arrives only when the input passes about 1.65 V, 5.0 us
into the ramp, and the output reaches 1.70 V 0.6 us later. The folding-source gate (about 3 pF)
then had to slew down by 1.3 V on a 1.5 uA share of that current, and the nmos cascode bias
followed it by another 1.3 us. Until then the amplifier could only source, and the output fell to
1.42 V after it had reached 1.70 V (power, slow). A start-up pull-down now acts on the
folding-source chain while the ramp lifts its gate through 0.2 pF, so the chain and every bias that
hangs on it are on before the bias current arrives.

Released by the bias current itself, the pull-down let go about 0.5 us before the nmos cascode bias
was up. Power-good then rose once, but the output jumped through its threshold at about 4 V/us when
that bias came, and the rise read 1.760 V (power, slow). Released by the nmos cascode bias instead,
the amplifier still lifted the gate while it could only source, and the output fell from 1.26 V to
0.69 V before it first reached 1.70 V (power, slow). A second pull-down, on the gate, now holds the
pass device on until the same release. At 1/2 um it was too weak once the chain's pull-down acted
on the folding-source gate directly (the output fell to 0.87 V), and it is 4/2 um. Power-good rises
once at 1.725, 1.734 and 1.722 V, and the folding-source bias is within 5% of its level 5.4, 5.7
and 4.7 us into the ramp (power, three corners). At the slow corner the output first reaches 1.70 V
at 5.57 us, so that bias is still 0.18 us late and the pmos cascode bias about 0.7 us late, but the
output rises without a dip.

The nmos cascode bias was also tried from the bias current through a 100 kohm resistor, with 6 uA
down the folding-source chain. Without the pull-down the output dipped to 1.27 V after reaching
1.70 V, and with the pull-down released by the bias current it fell from 1.39 V to 0.28 V before it
first reached 1.70 V (power, slow).

Gate clamp at power-up
----------------------

In dropout the amplifier pulls the gate towards vss, and at the fast corner the gate was 0.64 V
behind its held level when the output first reached 1.782 V, for 98 mV of overshoot (power, fast).
A copy of the pass device in the core now senses the gate, and its current above a limit taken from
the amplifier's bias is mirrored back into the gate. The limit must leave the pass device enough
gate drive in triode at 2.1 V and 20 mA. With 13 uA of limit the output there was held at 1.733 V
(dc, slow). With 20 uA it is 1.7997 V, and the overshoot is 59.7, 41.9 and 67.1 mV (power, three
corners). With the start-up pull-down that holds the gate low (see above) the overshoot is 59.7,
60.4 and 67.1 mV. The gate still lags by 0.39 to 0.49 V (gate_lag_mv), but it starts from the clamp
level and the larger tail catches it up in time.

Amplifier output current with a 15 uA tail
------------------------------------------

The rows ea_source and ea_sink ask for 20 uA each way with 100 mV of input error. The slew boost
does not act below its 105 mV dead zone, so only the tail acts there. With the 15 uA tail the
amplifier gives 10.9, 12.3 and 9.8 uA (ea_block, three corners), up from 8.0, 9.1 and 7.2 uA. The
gate clamp does not act in the amplifier alone.

Amplifier output current with a 20 uA tail
------------------------------------------

A 20 uA tail gave 14.5, 16.4 and 13.0 uA (ea_block, three corners), still short of 20 uA, and the
phase margin at 0.1 mA fell to 32.1 to 33.9 degrees (stability, three corners), so the tail was not
taken above 15 uA.

Clamp sense gate between the met2 stubs
---------------------------------------

The first drawing of the resized core reached the gate of the clamp's sense device (1/0.5 um)
through a via stack on its upper gate contact. Both DRC decks failed on met2 spacing (2 places in
KLayout, 24 in Magic) and on the met4 enclosure of the via3, and LVS left that gate off the gate
net (``signoff run signoff/eldrail_core.toml --only drc,lvs``). In so short a unit the upper gate
contact lies between the met2 stubs of the source and drain, 0.1 um from each. The stack now sits on
the lower gate contact, below where the stubs start, and a met4 spur joins it to the gate run. Both
decks are clean and LVS matches.

Light-load margin of the resized core
-------------------------------------

With the resized core drawn in the earlier way, the phase margin at 0.1 mA was 43.1 and 43.4 degrees
on the extracted core against 47.9 and 47.7 degrees on the schematic (stability, typical and slow),
below the 45 degree limit. The servo's margin fell from 107.0 to 97.4 degrees (typical).

The cause was found by running the same stability deck on the extracted netlist with chosen wiring
capacitors left out (typical). With none of them the margin was 47.8 degrees. With only those on h
it was 42.8 degrees, with only those on casc 46.5, and with only those on the gate, x, fold_out or
the nmos mirror gate 47.4 to 48.0 degrees. h joins rs (about 230 kohm) to rz (about 900 kohm) and
M24's gates. It ran from rz, in the resistor row at the foot of the block, through a trunk at the
left edge to rs and M24, and carried 131 fF (46 fF to vss, 24 fF to ib_fvf). Against the roughly
180 kohm seen at h, that wiring alone puts a pole near 7 MHz, close to the 4.5 MHz crossover at
0.1 mA, so h no longer follows x there.

rz was redrawn as 36 units of 27.5 um beside rs in the M24 row, rh as 20 units of 26.9 um beside the
hold and servo capacitors, and nets that stay in one row were given no trunk. Cc was first placed
at the end of the nmos cascode row, which widened the block to 220,930 um2, and then at the end of
the nmos mirror row. h fell to 63 fF, of which 20 fF was to the neighbouring track of s24 and most
of the rest in the met2 stubs that rise from the short M24 units to the track above the 28 um row.
The margin was 45.8 degrees (stability, typical).

h now runs on met3 along the foot of the M24 row, from the lower gate contacts of M24 to the lower
pads of rs and rz, and carries 28 fF. The margin is 46.9, 46.9 and 47.4 degrees on the extracted
core against 47.9, 47.7 and 48.1 degrees on the schematic, and the servo's margin 103.7, 104.2 and
103.9 degrees against 107.0, 107.0 and 107.6 (stability, typical, slow and fast, with the start
route below). Of the remaining loss, casc carries most (388 fF, with 159 fF to vss).

Start node on the power-up ramp
-------------------------------

With the margin restored, the power-good rise read 1.773 V on the extracted core against 1.734 V on
the schematic and the 1.755 V limit, and the gate lagged its held level by 496 mV against 382 mV
(power, slow). The ramp lifts start through the 0.2 pF start capacitor. That capacitor sat in the
top row, xstart_release and xstart_pull in the bias row and xstart_gate beside the nmos cascodes, so
start ran on a trunk through the whole block and carried 130 fF of wiring, which divided the kick.
With only start's wiring capacitors kept in the extracted netlist, the rise read 1.762 V and the
overshoot was 114.6 mV. The capacitor, xstart_release and xstart_pull now sit beside xstart_gate at
the end of the nmos cascode row, and start carries 33 fF. The rise reads 1.7305 V, the overshoot is
68.0 mV (56.4 mV on the schematic), and the gate lag 476 mV (power, slow).

``benches/power.sp`` probed the folding-source bias as ``xcore.xea.bias_fold``, which the flat
extracted netlist names ``xcore.xea_bias_fold``, so ``signoff sim`` stopped on the extracted core
with "no such vector as fold_bias", and the power figures of the extracted core above come from
signoff's deck for that run with the probe renamed, run by ngspice directly. The bench now gives
both names a 1e15 ohm resistor to ground and reads their sum, so the name that does not exist adds
0 V.

Core gain with the gate clamp
-----------------------------

core_gain reads -94.7, 66.1 and -92.3 dB on the extracted core and -94.7, 66.2 and -92.2 dB on the
schematic (core_block, typical, slow and fast), against 60 dB. The bench holds the gate at 1.0 V.
At 3.3 and 3.6 V that is a source-gate voltage of 2.3 V or more, where the gate clamp conducts fully
and holds the gate itself. With the clamp source left out of the schematic the gain is 67.8 dB, and
with the clamp in place and the gate held at 2.2 V it is 68.2 dB (core_block deck, typical, run by
ngspice directly). core_block now holds the gate 1.1 V below the input, out of the clamp's range,
and reads 68.3, 66.1 and 66.5 dB on the extracted core (``signoff run signoff/eldrail_core.toml``).

Restart on the extracted core
-----------------------------

A restart 10 us after a power-down let casc ride up with the output through Cc while the gate was
held low, so the output cascode cut off just before start let go: 245.7 mV of restart overshoot and
four power-good rises at slow (power_cycle, schematic). xstart_casc (4/2 um) now holds casc low for
as long as start holds the gate, and xstart_pull was doubled to 2/4 um. On the schematic that gave
27.6 mV and two rises at slow (power_cycle, ``--schematic``). On the extracted core the same circuit
still gave 250.4 mV and three rises at slow, and three rises at typical and fast: start carries
26 fF of wiring to vss besides the gates it drives, so the 0.2 pF start capacitor lifted it to
0.95 V instead of 1.27 V on the restart, and casc reached 1.68 V (power_cycle, slow, signoff's deck
rerun with start and casc saved). The start capacitor is now 14 um square (0.39 pF). On the
extracted core the restart overshoot is 34.7, 51.4 and 64.4 mV, power-good rises twice, and casc
peaks at 0.27, 0.46 and 0.53 V; the first power-up overshoots by 65.2, 58.5 and 65.9 mV (power and
power_cycle, slow, typical and fast, ``signoff sim`` on the extracted core).

Load margin at 2.1 V
--------------------

The gate clamp's sense device is a 1/0.5 um copy of the pass device, 1/3000 of its width. In
dropout at 2.1 V the pass device is in triode and the copy is saturated, so the copy carries about
1/1750 of the load current (1/1580 at slow) rather than 1/3000, and the clamp starts to act near
24 mA at slow instead of the 60 mA that the width ratio suggests (device currents in the dc bench on
the schematic). The load_margin bench now reads the load at which the output at 2.1 V falls 1%
below its value at 20 mA, from the output alone so that it reads the same on the extracted core,
and the own row load_margin holds it at 24 mA or more: 26.2, 30.6 and 34.3 mA (slow, typical and
fast, extracted core). The sense device was not resized: a wider sense raises the limit and, with
it, the gate's starting level on the power-up ramp, which had put the fast corner's overshoot
above 90 mV.

DC sweeps in signoff's hspice mode
----------------------------------

signoff starts ngspice with ``ngbehavior=hsa``. In that mode a dc sweep solves every point as a
cold operating point (junction initialisation and gmin stepping) instead of continuing from the
last point, so each point costs about 2 s on the extracted core and 0.4 s on the schematic. The dc
bench swept 48 points and then 81 more for the clamp, 172 s a run on the extracted core, and runs
30 samples at three corners. Raising itl1 and itl2 made each point slower (7 min for the bench at
slow), and a tighter reltol without gmin stepping converged to a wrong point (the gate at 2.44 V
at 2.1 V and 20 mA). The output moves monotonically with input and with load, so dc now solves
six points (2.1, 2.85 and 3.6 V at 0.1 and 20 mA), and reads the same vout_min_v, vout_max_v,
load_reg_uv_per_ma and line_reg_mv to the last digit as the 48-point grid (slow, extracted core,
14.5 s). The load margin has its own bench at the three corners only, and the amplifier's offset
and boost onsets, which run with 30 samples, a short dc bench (ea_dc) instead of ea_block.


Gain at the top of the swing with high resistors
------------------------------------------------

At the crossing of ff, 85 C and 3.6 V with high resistors and capacitors the amplifier's gain at
out = vin - 0.35 V was 46.96 dB against 50 (ea_block, ``make crossings``). The resistor in the
folding-source chain sets the pmos cascode gate below the folding sources' gate, and so splits the
0.35 V at the top of the swing between the folding sources and the output cascode. A high resistor
gives the folding sources more and leaves the output cascode out of saturation. Shortening it
trades one side of the split for the other. Gain at the top of the swing (ea_block decks of those
runs with the length changed, run by ngspice):

======  =============================  ======================  ===============
length  ff, 3.6 V, 85 C, high R and C  fast (ff, low R and C)  typical, slow
======  =============================  ======================  ===============
62 um   46.96 dB                       51.10 dB                56.24, 60.97 dB
48 um   50.94 dB                       50.65 dB                55.61, 60.21 dB
42 um   51.19 dB                       49.78 dB                54.57, 59.18 dB
======  =============================  ======================  ===============

The resistor is now 48 um. The crossing stays a row: ``make crossings`` runs ea_gain_top there
through ``sweeps/crossings.toml``, which includes every row of ``signoff/eldrail.toml``. The margin
is 0.65 dB at fast and 0.94 dB at the crossing. The dc gain at out = 1.0 V fell by 0.8 to 1.4 dB
and stays above 62.7 dB at every crossing.

Falling threshold spread with the extracted core
------------------------------------------------

The first full sign-off with the extracted core missed the locked row pgood_fall_threshold at fast:
1.5944 V as mean - 3 sigma of 30 samples (mean 1.6191 V, sigma 8.2 mV), against 1.595 V. At typical
and slow the sigma was 7.1 mV (power, ``signoff run``). The same comparator and divider alone gave
5.4 mV on the slow static fall and 5.5 mV on their own ramp (pgood_block, fast, 30 samples), with
different draws. With an ideal 1 uA for the comparator's bias the typical sigma was 6.8 mV, and
with an ideal 1.2 V for its reference 9.0 mV (power decks of the 30 typical samples edited and run
by ngspice), so neither the bias nor the shared reference explains the spread. Each attempt below
was run on the power bench with 30 samples (fall as mean - 3 sigma) and on one nominal run, whose
rise reading the locked pgood_rise_threshold holds to 1.755 V; that reading climbs with the
comparator's delay. All but the last line ran the bench at 50 ns steps (see the next note).

==================================================  ===========================  ===========================
comparator                                          fall, mean - 3 sigma         nominal rise
==================================================  ===========================  ===========================
24 um2 pair, 2 um2 load units, 5 uA tails (first)   1.5944 fast, 1.5974 typical  1.7398 fast, 1.7422 slow
32 um2 pair, 8 um2 load units                       1.5973 fast, 1.5916 typical  1.7503 fast, 1.7525 slow
the same with 7 uA tails                            1.5950 fast                  1.7362 fast, 1.7489 slow
clamp 2 um2 and second stage 5 um2 only             1.6009 fast, but the top     1.7504 fast
                                                    1.6480 over 1.645
pair, load units, clamp and second stage larger     1.6017 fast, 1.6049 typical  1.7554 fast, 1.7585
                                                                                 typical, over 1.755
the same with 7 uA tails                            1.6013 fast, 1.6024 typical  1.7503 fast, 1.7535 slow,
                                                                                 1.7630 ss with low R
clamp 1 um2, second stage 2.45 um2, 7 uA tails      not run                      1.7518 slow, 1.7575 ss
                                                                                 with low R
the same with 10 uA tails (kept), 20 ns steps       1.5973 fast, 1.5977          1.7428 fast, 1.7437
                                                    typical, 1.5996 slow         typical, 1.7443 slow,
                                                                                 1.7535 ss with low R
==================================================  ===========================  ===========================

The first stage's gain is only about 9, so the second stage's mismatch reaches the threshold
little divided, and the pair and the load alone did not narrow the spread at typical. The kept
comparator meets both locked threshold rows at every corner, with 2.3 mV to spare on the fall and
10.7 mV on the nominal rise, and the rise at the crossing of ss, -40 C and low resistors reads
1.7535 V. It is slower than the first: the fall delay is 29.6 to 32.1 ns against 22.7 to 25.4 ns
(pgood_block), and it draws 11.6 to 12.0 uA against 8.1 uA (ground current 109.6 uA at typical,
iq). The 30-sample rise on the ramp reads 1.7559, 1.7563 and 1.7584 V as mean + 3 sigma (fast,
typical, slow) against 1.755 V, so the own row pgood_rise_threshold_mismatch stays open with
pgood_fall_delay.

Power bench step
----------------

The power bench ran at 50 ns steps for a while to save time with its 90 mismatch runs. At the sf
crossing it then counted two power-good rises, from a two-point spike of trapezoidal ringing on
power-good during the power-down at 1.07 V of input, and read the rise 5.1 mV high (1.7572 against
1.7521 V at 20 ns); at ss with low resistors 2.7 mV high. The bench is back at 20 ns. Against
50 ns it costs about 7 s more a run, 10 CPU-minutes over the sign-off.

Rise tap half a unit lower
--------------------------

The pg_rise tap now sits at unit 75.5 (1.717 V), between two halves of unit 76 that are 3.58 um
long rather than 4.2 um, because each half carries a whole unit's contact head. The string still
adds up to 108 units, and the output moved by under 0.1 mV (dc, typical, no mismatch, extracted
core). The static rise fell by 11.4 mV to 1.7145, 1.7165 and 1.7133 V at typical, slow and fast,
and to 1.7132 V at its lowest over the six crossings, at ff with high resistors and capacitors
(pgood_block, divider and comparator schematics). With the extracted core the 30-sample rise on the
10 us ramp reads 1.7464, 1.7472 and 1.7435 V as mean + 3 sigma (typical, slow and fast) against
1.7563, 1.7584 and 1.7559 V before, the nominal rise 1.7347, 1.7374 and 1.7314 V, and the fall
1.5988, 1.5996 and 1.5977 V as mean - 3 sigma (power, 30 samples). Power-good rises once on the
power bench and twice on power_cycle at typical, and the fall delay is 29.9 to 32.3 ns, 0.2 to 0.3
ns longer. The power_cycle bench at slow and fast, dc with mismatch and the other benches were not
rerun.

Operating point of the model
----------------------------

The first fit of the amplifier's transfer switched the slew boost's sign at zero error, which left
a step of 0.29 uA at balance (typical). Through the 79 nS output conductance that step is 3.7 V of
gate, so the model's operating point landed on the gate's upper limit, and the first load edges
rang the output down to 1.59 V. The boost is now the sum of two tanh edges at plus and minus
E_BOOST, which is odd and smooth through zero, and the operating point sits 2.4 mV of gate from the
transistors' (model bench, typical).

Pass device fit at the slow corner
----------------------------------

The pass device was first swept at the corner's input and at 2.1 V. At slow both sweeps then had
0.3 V across the device, the fit returned a negative current factor and a channel-length factor of
-4.5 /V, and the model's undershoot read 59.5 mV against 87.6 mV for the transistors, 28.1 mV
apart against the 20 mV of model_undershoot_agreement (model bench, slow). The sweeps now have 1.5,
0.6 and 0.3 V across the device at every corner, and the current, slope, mobility and
channel-length factors are fitted as logarithms. The undershoot then read 87.1 mV (model bench,
slow), 0.5 mV from the transistors.

Time step of the model
----------------------

An explicit step of the node equations must stay well under the output node's time constant, which
the pass device's output conductance in dropout brings near 1 ns, so the first model took steps of
0.1 ns, and Icarus took about 40 us of processor time a step. The nodes now take a linearly implicit step with the conductances in the
matrix. On the typical load edge the undershoot read 95.1 mV at 0.1 ns, 93.0 and 90.4 mV at 0.5 and
1 ns with the fully implicit weighting, and 95.0 and 94.4 mV at 0.5 and 1 ns with the trapezoidal
weighting (model alone in Icarus, typical parameters). The 1 ns step with the trapezoidal weighting
was kept. The whole testbench takes about 21 s in Icarus and 1.4 s in Verilator after an 18 s
build.

Load edge after the model's power-up
------------------------------------

With the load edge 10 us after a power-up ramp, the model's undershoot read 90.3 mV against 94.6 mV
30 us after it, because the M5 gate replica follows the output with a time constant of 7.7 us and
had not caught up. The transistors' load edge in the model bench starts from the operating point,
so the testbench now steps the load from the model's own operating point first, and powers down and
up at the end.

Noise plots after other analyses
--------------------------------

In one ngspice run the plots are numbered across analyses, so a noise analysis after an operating
point and an ac analysis made the plots noise3 and noise4, and the deck's ``setplot noise1`` found
nothing. The model bench runs the noise analysis first in its deck.

Current limit sense ratio and gain
----------------------------------

The first current limit tripped on 275 copies of a w=1 reference diode with a 60/1 um cascode on the
sense drain and a current gain of one half from the sense finger's excess to the gate. The output
short drew 58.8 mA at typical against 30 to 60 mA (short, typical, schematic). Three things added
up. The sink ran at 333 times the 1.12 uA reference instead of 275, because the 1 um diode sits on
the narrow-width side of the model. The sense finger passed 1/127 of the pass current, because the
cascode held its drain at 1.96 V, so it saw 1.64 V across its channel against the pass device's
3.54 V. And the amplifier sinks about 40 uA from the gate in a short, which took 84 uA of excess
sense current, or 8.4 mA of output, at a gain of one half. The sink is now 256 units of the w=2
reference diode, the cascode is 120/0.5 um, and the gain is one. The short draws 38.0, 40.6 and
45.6 mA at slow, typical and fast (short, schematic), and 41.2 mA at typical with the core
extracted.

Fall tap half a unit lower
--------------------------

On the 10 us power-down ramp the comparator's delay reads the fall about 10 mV below its static
threshold. With the pg_fall tap at unit 80 the 30-sample reading's mean was 1.6108, 1.6118 and
1.6100 V (typical, slow, fast), and mean - 3 sigma was 1.5977 V at fast, 2.7 mV inside
pgood_fall_threshold. The tap now sits at unit 79.5, between two halves of unit 80 that are drawn
like those of unit 76, so the static fall is 1.2 x 108 / 79.5 = 1.630 V. pgood_block reads it as
1.6305, 1.6313 and 1.6295 V against 1.6203, 1.6211 and 1.6194 V before. On the ramp the mean is
1.6200, 1.6212 and 1.6187 V, which the own row pgood_fall_centred holds within 4 mV of 1.620 V,
and pgood_fall_threshold spans 1.6098 to 1.6309 V as mean - 3 and mean + 3 sigma, which leaves
14.8 and 14.1 mV. Its sigma also fell, from 4.0 to 3.0 mV at typical, for a reason that was not
looked into. The rise moved by less than 2 mV (pgood_rise_threshold_mismatch 1.7466 V at slow as
mean + 3 sigma, against 1.7472 V). pgood_block's fall delay is counted from the output crossing
1.620 V, which the tap now precedes, so it fell from 29.9 to 32.3 ns to 26.3 to 28.8 ns, while the
comparator's own delay from the tap stayed at 23.5 to 24.2 ns and pgood_fall_delay stays open.

The figures after the change are from ``signoff sim signoff/eldrail.toml power --corner
typical,slow,fast -j 2`` (30 samples) on commit 84a2d6a and from pgood_block at the same corners on
b36fa55, with the core, the divider and the load capacitor extracted (pgood_block has the divider
alone extracted). The figures before are from the same commands on ee89d89, with the core alone
extracted.

Crossed tap tracks in the first divider drawing
-----------------------------------------------

The first drawing of the divider brought fb and pg_rise out on two met2 tracks of one channel, and
fb took the track nearest the row. fb's track runs on past its joint to the feedforward capacitor,
so the stub of pg_rise, which joins the string further left, crossed it and shorted the two ports
(lvs and pex of ``signoff run signoff/eldrail_divider.toml``). The joints also lay on a 2.5 nm grid,
which the KLayout deck refused as off-grid and oversized vias. In a channel the tap nearest the
left edge now takes the track nearest the row and fb the track farthest from it, and every
coordinate is snapped to 5 nm. The drawing then passed DRC and LVS.

Current limit onset with the output in regulation
-------------------------------------------------

With the sink at 256 units, a review of the limit found it acting at 27.3, 26.3 and 25.3 mA with the
output in regulation at slow and 3.6 V, at -40, 27 and 85 C, where the short drew 41 mA. With the
output held at 1.8 V the cascode puts the sense drain at vout, so the finger reads its full 1/100
share. In a short the drain cannot follow vout below about a threshold above ground, the finger sees
2.1 V across its channel against the pass device's 3.6 V, and it reads low. No row saw the onset,
because load_margin runs at 2.1 V, where the old gate clamp acts first. A new bench, limit, reads the
output's fall from 20 to 24 mA at 3.6 V and the dc current into a 1 ohm short. The sink went to 300
units of a longer (w=2 l=8) reference diode and the gain into the gate to 1.5. The onset at slow and
3.6 V is now about 28.9 and 28.4 mA at -40 and 85 C (read between 4 mA steps), and over 30
mismatch samples at slow and 85 C it stays above 24.9 mA, with the output's fall at 24 mA under
0.003%. The dc short current spans 39.5 to 54.3 mA over 30 samples at slow and fast, each at -40
and 85 C (limit, schematic, 3.6 V).

A bug in the first version of that bench read the fall at 28 mA instead of 24 mA, after its sweep
step was widened from 2 to 4 mA and the vector index was left as it was. The bench now finds the two
loads by value.

Tian probe of the limit loop
----------------------------

The first short bench injected the loop-break current on the limit's side of the probe source and
read the voltage on the other side, so its phase margin read 103 to 112 deg at 1.3 to 1.5 GHz
whatever the circuit did, the same at the short and at the overload. With the injection on the node
that is read, as in the stability bench, the margin at a current gain of one was 83 to 84 deg at the
short and 111 to 121 deg at the overload, crossing near 22 and 7.5 MHz (review runs, schematic,
3.6 V). At the gain of 1.5 now used it is 67.9, 70.8 and 69.0 deg at the short and 111.5, 121.6 and
110.5 deg at the overload, at typical, slow and fast (short, schematic, 3.6 V).

Light-load margin for the drawn blocks
--------------------------------------

The extracted core gave 47.2, 47.4 and 47.7 degrees of phase margin at 0.1 mA (stability, typical,
slow and fast, commit ee89d89). That met the specification's 45 degrees, but left nothing for the
gate wiring of the pass device, the bias and the comparator, which are still to be drawn. The own
rows phase_margin_light_design (52 degrees at every corner) and phase_margin_light_mismatch
(50 degrees at mean - 3 sigma of 30 samples, typical) now hold that margin.

The loop crossed at 4.3 to 4.5 MHz, where its phase already fell with frequency, and the phase
peaked at only 53 to 54 degrees near 2 MHz (typical). C1 with the 30 kohm at x had its corner near
3 MHz at 1.5 pF. Above that corner C1 passes M5's current into the gate as a plain transconductance,
which adds to the amplifier's and gives no lead. Above about 5 MHz the Cc path loses its lead to the
poles at casc and at the nmos mirror, and the 1 pF direct Miller capacitor Cm was too small to carry
the phase lead past them.

Each change below was made alone, on the schematic of ee89d89, in signoff's stability, psrr and
noise decks run by ngspice with the value edited. The margin and crossover are at typical, the
rejection at 100 kHz at slow and the noise at fast.


change                      pm (deg)     crossover (MHz)  psrr (dB)    noise (uVrms)
==========================  ===========  ===============  ===========  ==============
none                        48.2         4.59             29.99        30.5
tail 13 uA                  51.6         4.54             28.47        33.8
tail 17 uA                  45.0         4.63             31.36        28.2
C1 2.5 pF                   45.4         4.65             not run      not run
C1 1.0 pF                   50.9         4.44             31.40        30.5
C1 0.7 pF                   52.2         4.25             32.34        30.5
Cm 1.7 pF                   50.8         4.39             not run      not run
Cm 2.0 pF                   51.9         4.31             27.79        30.5
Cm 3.0 pF                   55.0         4.12             26.03        30.5
Cc 6 pF                     48.6         4.86             not run      not run
2 pF from the gate to vin   47.0         3.70             not run      not run
nmos mirror 160/2 um        48.8         4.78             not run      not run
four of the eight M5 units  46.9         4.12             not run      not run
rs doubled                  43.8         4.78             not run      not run
rs halved                   49.2         4.40             not run      not run
==========================  ===========  ===============  ===========  ==============

A smaller C1 raises both the margin and the rejection, and a larger Cm raises the margin at the
cost of rejection, so the two were moved together. The tail stays at 15 uA, because the gain at the
top of the swing has only 0.65 dB to spare at fast (ea_block). The smaller mirror raised the output
noise at fast to 35.2 uVrms (with C1 at 0.7 pF and Cm at 1.6 pF), and was not kept.

With C1 at 0.7 pF and Cm at 1.6 pF the margin was 55.7, 54.2 and 51.8 degrees on the schematic
(slow, typical and fast, same decks), short at fast even before extraction. At the fast corner the
bias current, and with it the amplifier's transconductance, is about a third higher, so the phase lead
starts later and the phase still rises through the crossover. Cc went from 5 to 6 pF (four units of
27.31 um), which lifts the crossover at fast towards the phase peak. On the schematic that gave
55.1, 54.9 and 53.9 degrees, with 30.33 dB at 100 kHz at slow. C1 is now 0.7 pF (18.5 um), Cm
1.7 pF (29 um) and Cc 6 pF.

Figures of the extracted core before (ee89d89) and after (513e68e), from ``signoff sim
signoff/eldrail.toml BENCH --corner CORNER`` at typical, slow and fast:

==================================  ======================  ======================
figure                              before                  after
==================================  ======================  ======================
pm_light_deg                        47.21, 47.40, 47.69     55.47, 55.35, 54.54
fc_light_hz (MHz)                   4.38, 4.48, 4.31        4.18, 4.41, 3.98
gm_light_db                         50.85, 51.13, 50.41     47.40, 47.73, 46.93
pm_heavy_deg                        63.81, 104.87, 62.88    72.98, 109.50, 70.80
gm_heavy_db                         45.97, 46.29, 46.12     41.90, 42.45, 42.00
servo_pm_deg                        103.78, 104.44, 103.96  112.40, 109.06, 117.43
psrr f100k_db (2.4 V)               32.04, 29.94, 34.36     32.43, 30.32, 34.74
noise vout_uvrms                    29.08, 26.46, 30.40     29.02, 26.39, 30.34
==================================  ======================  ======================

With 30 samples at typical (``signoff sim signoff/eldrail.toml stability --corner typical``,
513e68e) the light-load margin spans 54.50 to 56.65 degrees with a sigma of 0.56 degrees, and reads
53.87 degrees at mean - 3 sigma.

The other benches were rerun on the extracted core at the three corners without mismatch (513e68e).
The load-step undershoot is 97.7, 84.1 and 110.2 mV and the overshoot 107.0, 106.4 and 112.1 mV
(typical, slow and fast). The dip after the falling edge at fast grew to 17.9 mV, from 7.9 mV in
the README's results run. Settling takes
1.26 us at most, the steps after power-up deviate by 110.6 mV at most, the power-up overshoot is
57.6, 64.0 and 65.1 mV with power-good rising once at 1.735, 1.737 and 1.732 V, and the restart
overshoot is 50.8, 34.6 and 63.7 mV with two rises. The capacitors carry no dc current, so dc,
load_margin, function, ea_block, ea_dc and the ground current (109.64 uA at typical, iq) read as
before. core_gain reads 66.5, 65.3 and 64.4 dB (``signoff run signoff/eldrail_core.toml``, which
passes DRC, LVS and its layout fault). The smallest rejection over frequency, which is not a row,
fell from 2.52 to 2.27 dB at slow (psrr, worst_db), because Cm ties the gate to the output above
the crossover.

Each further 0.5 pF on the gate costs about 0.3 degrees at typical and 0.8 degrees at fast (the
extracted stability deck of 513e68e with cwire_gate raised from 0.2 to 0.7 and 1.2 pF, run by
ngspice), so the drawn pass device can add about 1.5 pF before the fast corner reaches 52 degrees.
At 1 and 5 mA, where no row looks, the margin rose from 49.5 to 53.3 degrees and from 54.6 to
61.6 degrees (the same deck with the load changed, typical).

Core admittance fit with the new capacitors
-------------------------------------------

With the new capacitors the model bench stops before the model runs: ``fit_core`` in
``benches/model/fit.py`` returns a negative C_X and GM_5 (``signoff sim signoff/eldrail.toml model
--corner typical``, extracted core, 513e68e's circuit). The rows model_undershoot_agreement and
model_simulator_agreement then give no value. The slow and fast corners were not run with the fit
as it stands. The fit frees all eight parameters, and GM_5 reaches the gate admittance only as a
small part of its real part above the corner of C1, beside GM_CASC and poles that the fitted form
does not hold. On the schematic core deck the fit fails with Cc at 6 pF alone or with C1 at 0.7 pF
alone, and passes with Cm at 1.7 pF alone.

On a copy of 513e68e in which ``fit_core`` holds C_M, C_C and C_1 at their drawn values (1.68, 5.97
and 0.685 pF) and fits the other five as logarithms, the model bench gave an undershoot error of
1.47, 9.15 and 7.68 mV (typical, slow and fast) against 20 mV, and no difference between Icarus and
Verilator. This fit drives C_X to nearly zero and puts GM_5 near 80 uS, for the capacitors of
ee89d89 as for the new ones (typical, from the admittances of both model bench runs). The drawn values
must come from the netlist for such a fit to follow the cap corners, and the fit is not changed in
this commit, so both model rows stay without a value until it is.

Core admittance fit with the capacitors held
--------------------------------------------

The model bench now holds C_M, C_C and C_1 at the capacitance of the schematic's mim capacitors,
each copied into the core deck with its drawn size and read at 1 MHz at the corner's own cap
parameters, and fits the other five parameters of the core's admittances as logarithms. The model
bench then ran again, with an undershoot error of 7.17 mV at typical and no difference between
Icarus and Verilator (``signoff sim signoff/eldrail.toml model --corner typical``, core, divider and
load capacitor extracted).

Latch-up reach of the pass fingers
----------------------------------

The pass device was first drawn as two rows, each a single unit of 50 fingers of 30/0.5 um
between two dummies. Magic's rules found 34 places where the p diffusion lay more than 15 um from
an n tap (LU.3, ``signoff run signoff/eldrail_pass.toml --only drc,lvs``). The middle of a 30 um
finger is about 15.9 um from the ring at the finger's ends, so only the fingers within 15 um of
the ring's sides were covered. The KLayout deck has no such rule. Each row is now two units of 26
and 24 fingers, which puts every finger within 11.7 um of a ring side. Both counts are even, so
every unit begins and ends with a source strip and its dummies have all their terminals on vin.

Dummy beside the sense drain
----------------------------

The sense finger shares its diffusion with a dummy on each side. The dummy on its drain side first
had its gate on vin like the array's dummies, with both of its strips on sense. LVS counted it as a
third pfet, from sense to sense with its gate on vin, because only dummies whose terminals all sit
on one net are dropped. Its gate is now tied to sense as well, so it stays off and LVS drops it.

Spacing rules in the pass straps
--------------------------------

Once LVS matched, three rules still failed in the same run. The source and drain bands on met3 are
wider than 3 um, and such metal needs 0.4 um of spacing, so the 0.3 um gap between the bands broke
met3.3d (520 places in Magic, 2 in KLayout). The gap is now 0.4 um. Where four unit rings meet,
the n implants of the tap bridges left a gap under 0.38 um (nsdm.1, one place in KLayout), and
the rows are now bridged over their whole width. At the corners of the substrate ring the contacts
had 0.03 um of met1 on two adjacent sides (m1.5 and met1.5). The ring's met1 is now as wide as its
tap, and its contacts stop 0.3 um short of the corners. Both decks are clean.

Current limit armed before its reference at power-up
----------------------------------------------------

The first sign-off run with the current limit missed pgood_rises_once and restart_pgood_rises_twice
at fast: power-good rose twice on the power-up ramp, and the output fell to 1.28 V near the end of
the ramp (dip_after_1v70_mv 417 mV, power, fast, CI run of 433f6e2). The limit's sink was 300
copies of the reference diode, about 14 pF of gate, which the 1.2 uA reference charged at about
0.1 V/us. Until it got there the sink was weak, so the sense finger's share of the 20 mA load and of
the output's charging current counted as excess, and the limit pulled the gate up. The sense
current now goes into an nmos diode, a quarter of it is mirrored onto a compare node, and a pmos
copy of the reference source (75 units) feeds the trip current into that node. The buffer's
compensation capacitor ties its output to vss instead of vin, so on a ramp the trip source starts
wide open and the limit arms from above. The power bench then read no dip and one rise at every
corner, and power_cycle two rises (power and power_cycle, typical, slow and fast, no mismatch,
extracted blocks). The onset and the short moved by less than 1 mA (limit, schematic, 3.6 V).

Load margin points past the limit
---------------------------------

With the current limit in place, the results run noted that an operating point of the load_margin
bench converged only by ngspice's transient fallback. At slow the dc sweep's points at 35 to 38 mA
(2.1 V input) need it, where the limit and the gate clamp fold the output from 1.69 to 1.37 V
between 34 and 35 mA (the slow run deck of the CI run of 73266e1, rerun with the sweep printed).
The row's figure, where the output falls 1% below its 20 mA value, lies at 27.7 mA, on points that
converge by gmin stepping, so it is not affected.

Load margin from a load ramp
----------------------------

The dc sweep still fell back to a transient operating point at 4 of its 25 points at typical (41
to 44 mA) and at slow (35 to 38 mA), which ``run.log`` of each run notes as "Transient op
started". Such a point can stop before the x servo, whose hold is 0.3 ms, comes to rest. The bench
now solves one operating point at 20 mA and 2.1 V and ramps the load to 44 mA in 2.4 ms in a
transient, so every point continues from the one before. It read 27.760, 33.455 and 38.137 mA
(slow, typical and fast, commit 57b19f9) where the sweep read 27.748, 33.447 and 38.134 mA (commit
d11fab0), and a ramp four times slower read the same load at slow to 0.1 uA (``signoff sim`` of
load_margin on the extracted blocks). Each run takes about 20 s of simulation instead of 48 to
242 s.

Enable input stage too slow at 2.1 V
------------------------------------

The first input stage drove one inverter of 4 and 2 um devices straight from the node that the
long pull-up stack charges, and a 5 um MIM capacitor from vin held that node up an input ramp with
en low. The node then carried about 70 fF, and at 2.1 V, where the stack gives only 80 nA, the
enable turned off 0.87 to 0.96 us after en crossed 0.9 V (the enable block alone with the loads of
its lines, in a deck outside the project's benches). Power-good must fall within 1 us of en. The
node now drives a small inverter (1 and 0.42 um), two larger ones follow for the lines off and on,
and its capacitor is 3 um a side. It turns off 0.35 to 0.38 us after en at 2.1 V in the same deck,
and power-good falls 0.16 to 0.25 us after en at 3.6 V (enable, three corners, extracted blocks).

Bias kick from the enable
-------------------------

The bias start-up first had a 250 fF MIM capacitor from on to kick beside its 120 fF pmos
capacitor from vin, so that en rising with the input already up would lift kick as the input's
ramp does. On the power-up ramp with en tied to the input, on follows the input from about 1 V, so
the kick grew stronger and came 0.75 us earlier, and the power-up overshoot at typical rose from
60.8 to 71.9 mV (power, typical, schematic, no mismatch, against the same bench before the enable).
The pmos capacitor from vin is gone and kick takes 75 fF from on alone. The overshoot was then
61.8 mV in the same run, and the bias settles 1.3 to 1.5 us after en rises with the input up
(bias_enable, three corners).

Overshoot when en rises
-----------------------

With the pass gate's hold on on, the gate was released together with the bias and the amplifier.
After en had been low for 5 us or 60 us the output overshot by 434 mV (enable_pulse, fast), 354 mV
(enable, fast, 3.6 V) and 90 mV (enable, typical, 3.6 V) with the blocks extracted, while the
schematic runs gave 0.4 mV. The kick holds the bias's pmos gate near 0.4 V for a few hundred ns,
and the bias currents stay above their final values for about 1.5 us, so the amplifier met the
released gate with several times its tail current and pulled it down with about 45 uA. The output
rose at about 25 V/us into the 100 pF. In the schematic runs the current limit's trip was still
rising when the pass device turned on and held the gate against the amplifier with up to 130 uA,
which in the extracted runs it no longer did. The hold now has a line of its own (release), reset
by off and charged through five long pmos into a 0.5 pF capacitor from vin. It passes 1 V below the
input 3.4 to 3.9 us after en rises at 3.3 and 3.6 V, and 7.7 us after at slow and 2.1 V (bias_enable,
release_us). The overshoot is then 0.4 to 8.3 mV after 60 us low and 0.5 to 8.2 mV after 5 us
(enable and enable_pulse, three corners, extracted blocks). On a power-up ramp with en tied to the
input the capacitor carries release up with the input, so the hold never meets the amplifier's
start-up pull-down.

Shutdown switches in the drawn core
-----------------------------------

The amplifier's four shutdown switches were first drawn 1 um wide and 0.5 um long like the gate
clamp's sense device. That device has no stub for its gate, which runs on its own wire, but each
switch has three ordinary nets, and their met2 stubs stood 0.395 um apart (met2.2, 112 places in
Magic and 8 in KLayout, ``signoff run signoff/eldrail_core.toml``). The switches are now 1 um
long, and both decks are clean.

Current limit tripped by an input fall
--------------------------------------

With the buffer's 1 pF from drive to vss, the reference source and the 75 trip units kept their gate
voltage while their sources fell with the input. On the line_step bench (input 2.4 to 3.6 V and back
with 1 us edges, 20 mA into 90 ohm) the fall took rt from 1.2 V to 3 mV, the trip current vanished,
the limit pulled the gate up, and the output fell to 0.10 V and stayed under 1.62 V for about 3 us
while power-good fell (a first, longer line_step deck, slow, 3.6 V, extracted blocks, with the limit
of d11fab0). The capacitor now ties drive to vin, so the source-gate voltage rides through the edge.
rt then stays within 10 mV of 1.2 V (slow), and the output dips 81, 124 and 56 mV and rises 50, 58
and 43 mV (typical, slow, fast, e4e9d05). Power-good stays high. The slow dip is the amplifier
slewing the gate down, not the limit. The gate was not sped up for it, because a capacitor from the
gate to vin would cost light-load margin at fast.

The limit is no longer disarmed on a power-up ramp: with drive starting at vin the trip current
starts at zero and grows as the buffer settles. The power rows hold without any arming circuit. The
power-up overshoot is 62.8, 59.4 and 67.8 mV with one rise of power-good at 1.7357, 1.7375 and
1.7335 V, the restart overshoot 34.3 to 64.8 mV with two rises, and the output at 110 us 1.7999 to
1.8012 V (power, power_cycle and function, typical, slow and fast, no mismatch, extracted blocks,
e4e9d05).

Current limit reference buffer margin
-------------------------------------

The buffer alone (limit_block bench, 1 uA tail, 10 mV step of vref through 10 kohm) overshot by
27.0, 34.0 and 18.8% at typical, slow and fast. A copy of the block with a Tian probe between rt and
the pair's gate, run outside the configuration, gave 32.3, 24.4 and 42.4 deg of margin at 2.0, 2.3
and 1.8 MHz (schematic, the corner's supply). The second pole is rt itself: 1 Mohm against about
0.12 pF, most of it the res_high_po's own capacitance at that end, near 1.3 MHz and so below the
crossover. With more capacitance alone, 8 pF gave 65.4, 57.6 and 73.2 deg and a buffer five times
slower. Three units of the old capacitor (about 2.9 pF) now reach drive through 30 kohm of
res_high_po, whose zero sits near the pole at rt and tracks it over the resistor corners. The margin
is 70.6, 65.4 and 75.8 deg at 3.6 V and 71.2, 66.0 and 73.6 deg at 2.1 V, and 71.4 and 72.2 deg at
slow and fast with the tail currents that the bias block gives there at 3.6 V (0.71 and 1.34 uA).
The step's overshoot is 0.13% or less at every corner and both supplies (limit_block, schematic,
e4e9d05).

Limit margin read one turn high
-------------------------------

Once drive followed vin, limit_margin_short read 428.31 deg at slow while its crossing at 33 MHz had
68.3 deg (short, slow, 3.6 V, extracted blocks). With the limit's loop broken in the sense line the
regulator keeps a lightly damped pair near 0.35 to 0.4 MHz at slow, set by the core's supply feed:
with rvin_core taken to 1 milliohm it turns the phase down and the margin reads about 69 deg. With
drive riding on vin_core, the pair lies on the other side, the phase turns up by about 236 deg
through it (4000 points a decade), and cph carries the extra turn up to the crossover. The closed
loop does not ring: the current into the short stays within 1 uA over 5 us (short_start at slow, in
a run with the short held to 20 us). The short bench now reduces both limit margins to one turn
(``measure/wrap.inc``), which reads 67.8, 68.3 and 69.2 deg at the short and 104.8, 110.9 and 102.7
deg in the overload (short, typical, slow and fast, e4e9d05). Note that with such a pair in the
broken loop the margin alone does not show that the loop is stable. The short's transient rows show
it.

Start into a shorted output
---------------------------

The input ramping from 0 to 3.6 V in 10 us into a 1 ohm short (short_start) draws up to 111.9, 118.4
and 128.7 mA before the limit acts, then settles to 44.7, 43.9 and 47.7 mA, and the output peaks at
1.813, 1.803 and 1.843 V when the short is released (typical, slow, fast, extracted blocks,
e4e9d05). Until the buffer has pulled drive down, the copy current into the replica is near zero,
the cascode's gate is carried up with the sense line by its own gate capacitance, and no sense
current reaches compare. The bias starts near 1.6 V of input at fast, and the buffer then slews
drive by 1.4 V into about 3.5 pF, so the limit acts at 7.3 us. With the first 1 pF moved to vin
alone it acted at 6.05 us and the peak was 119.6 mA (fast). The peak is printed as start_peak_ma,
and no row holds it.

Step pacing in the transient benches
------------------------------------

The power bench held every step to 20 ns, which power-good's rise and fall readings need. ngspice
takes one maximum step for a whole transient, so the 45 us hold, where nothing moves, took 62% of
the bench's time points, and the bench took 43% of the sign-off's processor time. A looser maximum
step with a tighter truncation error moved the fall threshold at fast by 1.3 to 4.5 mV, against the
2.2 mV that pgood_fall_centred has to spare. Neither of the usual ways round one maximum step
serves. A stopped transient takes its maximum step from the tran command again when it resumes
(from ngspice's source, not tried), and a breakpoint restarts the integration at first order
with a tenth of the step, which costs about four time points for every forced one.

Each of the four benches below now paces its own step. Three phases of a sine drive 1 pF bench
capacitors, scaled by a window source. Their truncation error keeps the step near 0.8 over the
angular frequency wherever the window is 1, and with three phases one of them is always near its
largest current, so the step moves by less than 20%. Outside the windows the maximum step is 1 us.
The window sources add breakpoints only at the windows' edges, which sit on the breakpoints of the
supply or the load source where these exist.

============  =====================================================  ==========  ==============
bench         windows                                                step (ns)   old step (ns)
============  =====================================================  ==========  ==============
power         0 to 12 us and 60 to 70 us, 4.5 to 7 us finer         16 to 20,   20
                                                                     about 10
power_cycle   0 to 12, 50 to 60 and 70 to 82 us                      16 to 20    20
startup_step  2 us from the start of each load edge                  8 to 10     10
load_step     2.5 us from the start of each load edge                4 to 5      5
============  =====================================================  ==========  ==============

At 16 to 20 ns the step sometimes jumped power-good's rising edge, and the crossing was then
interpolated across the whole step. The rise read 1.5 to 3.4 mV below a run with 5 ns steps
(power, fast, samples 2, 5, 6, 7 and 10), where the old 20 ns steps read 0.5 mV below to 1.5 mV
above it. The rising edges of all samples lie within about 40 ns of each other, so the error is
nearly the same in every sample and moved the mean of ten samples by 1.6 mV. The finer step from
4.5 to 7 us brought the rise back within 2.1 mV of the old reading. The fall carries the same
kind of error, about the output's slope (0.27 to 0.30 V/us) times the step, and reads within 1.2 mV
of the old reading with no shift of the mean.

The figures before are from commit 255288c and after from 5640cf4 (power) and 901dd95 (the other
three), each bench run alone with ``signoff sim`` on the extracted blocks at the three corners
without mismatch, and the power bench also with ten samples at fast.

=============================  ===========================  ======================
figure                         largest move                 noise of the reading
=============================  ===========================  ======================
power pg_rise_v                -2.1 to +1.0 mV              about 3 mV
power pg_fall_v                -1.2 to +1.1 mV              about 3 mV
power gate_lag_mv              -1.3 to +6.6 mV              about 6 mV
power overshoot_mv             -0.14 to +0.07 mV
power settle_us                0.002 us
power pg_rises                 none
power_cycle restart_rise_v     -0.8 mV
power_cycle casc peak          0.5 mV
power_cycle overshoot          0.03 mV
startup_step up_step_mv        +0.7 to +1.0 mV              1.0 to 1.6 mV
startup_step down_step_mv      +0.4 to +0.5 mV              0.4 to 0.5 mV
load_step, output             0.09 mV, 0.001 us
load_step x_travel_mv          0.5 mV
=============================  ===========================  ======================

The noise of a power-good reading is the output's slope times half a step, and that of gate_lag_mv
is the lag's own fall (about 0.3 V/us) times a step, because it is read at the first time point
after the output reaches 1.782 V. For startup_step it is the spread of runs with uniform steps of
8, 9 and 10 ns at each corner, and the paced dips lie at its top, within 0.1 mV. One run at fast
now takes 4775, 7008, 2218 and 3132 iterations, against 8595, 15738, 21017 and 20422 before (power,
power_cycle, startup_step, load_step).

Current limit armed from the start of a ramp
--------------------------------------------

The replica below the sense cascode took its current from the reference copy alone. Until the
buffer had pulled drive down, the cascode's gate rode up with the sense line and the wells, no
sense current reached compare, and a start into the 1 ohm short drew what the gate clamp allowed,
110.9, 118.4 and 128.1 mA at typical, slow and fast (short_start, start 0, extracted blocks,
70a9f5d). The limit's pull first carried 5 uA at 8.55, 10.67 and 7.22 us, read in copies of those
runs' decks with a probe in the pull.

A replica current drawn until the reference copy flowed brought the peaks to 47.9, 45.9 and
53.5 mA (typical, slow, fast, schematic, a trial version that was not committed). The
trip, which starts at zero, then held a normal start as well. On the power bench the output waited
near 0.3 V until the reference came up and then rose at about 1.7 V/us, so power-good rose at
1.7637 V at fast against the 1.755 V of pgood_rise_threshold, and at slow the output reached 1.8 V
only at 11.3 us, after the ramp, where the bench's gate_lag_v has no window (power, schematic, no
mismatch). The reference cannot come earlier. Drive goes no lower than about 0.45 V, so at slow rt
reaches 1.2 V only from about 2.0 V of input, while a normal start passes power-good's threshold
near 1.81 V.

The limit now starts in a mode of its own. on lifts start through a 6 um MIM capacitor, three long
pmos from on hold it up, and a copy of the buffer's load diode pulls it down once rt is within
about 80 mV of vref. While start is high:

- a switch in series with a device whose gate is on vref draws 0.24 to 0.51 uA through the
  replica at any input, so the cascode conducts as soon as the pass device does and the sense drain
  of a normal start stays near vout;
- 10 um of res_high_po (about 11 kohm) from vin to compare stands in for the trip, and the trip
  units' current goes to vss;
- a second pull device of 36 by 0.5 um, its gate switched onto compare, adds about six times the
  pull.

Two inverters take the floor off compare before the trip reaches it. With start held high in a
copy of the short deck (xready's gate on vin), the floor is 41.6, 46.6 and 39.4 mA in the short
against 44.5, 43.5 and 47.5 mA after the start, and the limit's margin is 63.7, 54.3 and 65.6 deg in
the short and 109.8, 101.7 and 109.6 deg in the overload (typical, slow, fast, schematic, 0bc77ab).

Several versions failed on the way, all on the schematic unless named:

- A reset of twice the ready current lost to the pull-up at slow, start stayed at 2.33 V, and the
  limit settled on its floor at 38.9 mA.
- With start falling slowly, the trip reached compare before the floor had left, and en rising
  into the short peaked at 69.6 mA at typical.
- A replica current from a 0.42 by 4 um nmos with its gate on start drew several uA, pulled the
  sense drain 0.3 V below vout, and held a normal start at 1.63 to 1.70 V at fast until the
  end of the start.
- A start pull switched by a pmos alone kept its gate above 0.9 V, so it did nothing near 1.5 V
  of input. Switched at its drain instead, 36 by 1 um of gate left on compare took the short's
  margin from 65.0 to 52.0 deg (short, typical).
- Start pulls of 12 and 18 um peaked at 60.0 to 65.0 mA (short_start, start 0, typical and slow,
  extracted blocks), 36 by 1 um at 59.1 mA at slow (c7c50e9), and 72 by 0.5 um left 32.8 deg of
  margin at slow with start held.
- A floor of 12 um left a normal power-up at fast 1.3% low (1.777 V) from 6.5 to 7.7 us, until the
  trip took over (power, fast, no mismatch, extracted blocks, c9948b9).

The start into the short, extracted blocks, 0bc77ab. The limit acts where its pull first carries
5 uA, from the same probe as above.

======  =======  ========  ==========  ============  ==========================
start   corner   peak mA   settled mA  release peak  limit acts
======  =======  ========  ==========  ============  ==========================
0       typical  46.15     44.54       1.813 V       4.31 us, 1.54 V, 31.8 mA
0       slow     53.78     43.86       1.803 V       4.63 us, 1.65 V, 36.3 mA
0       fast     52.57     47.50       1.842 V       4.03 us, 1.44 V, 29.0 mA
1       typical  44.61     44.53       1.813 V       5.79 us, 0.10 us after 5 mA
1       slow     46.81     43.55       1.803 V       5.54 us, 0.09 us after 5 mA
1       fast     48.97     47.49       1.842 V       5.58 us, 0.15 us after 5 mA
======  =======  ========  ==========  ============  ==========================

Before the floor is reached on a ramp the pass device itself carries less than the floor. The
largest peaks come from two events. At slow the amplifier's start-up turns its output cascode on
near 1.77 V of input while casc is still held low, and the gate falls by 0.25 V in about 60 ns. At
fast the trip replaces a floor some 9 mA below it and the limit's loop overshoots by about 4 mA.
short_start_peak holds the peak to 60 mA, the top of the window that the settled short current
already has, and leaves 6 mA at the worst case.

Nothing else moved outside its row (no mismatch unless named, extracted blocks, 0bc77ab). The
power-up overshoot is 63.4, 57.2 and 48.8 mV with power-good rising once at 1.7347, 1.7322 and
1.7327 V, and the restart overshoot 49.8, 30.8 and 45.0 mV with two rises (power and power_cycle,
typical, slow, fast). The line step dips 80.9, 123.6 and 55.8 mV. The short settles at 44.5, 43.5 and
47.5 mA with 65.0, 65.4 and 66.2 deg of margin, the overload with 100.4 to 108.8 deg, and the release
peaks at 1.843 V or less. limit_clear_of_load is 0.0016% or less at -40 and 85 C and 0.020% or less
in 30 samples at slow. shutdown_current is 0.096 uA at fast and ground_current 115.27 uA at typical,
1.02 uA more than at 70a9f5d. limit_reference_overshoot is 0.19% or less (limit_block, schematic). One
short_start run takes 14.4 s of ngspice (fast, start 0), and about 55 s in ``signoff sim`` with the
extraction of the drawn blocks.

Processor time before the first results run with the cuts
---------------------------------------------------------

The README gave this estimate and the checks of the cuts and the step pacers until the results run
of d6b44cf measured them. It is kept here as it stood (markdown tables):

::

   The table below was not made from a results run. Each bench was run alone with `signoff sim`
   at every corner and `at` value of its rows, with `--samples 0` and `-j 1`, on the extracted
   blocks, on this 8-core machine while other simulations shared it (load average about 4). The
   before columns are commit d11fab0 and the now columns commit 81db9db. A bench's minutes are its
   runs in a sign-off times one run at its slowest corner, so they bound it from above, and the sum
   is about 1.8 times the 99.2 CPU-minutes that the whole `.ci/run` of 88935b7 took. Single runs moved
   by up to 50% with the machine's load, so for dc, stability and ea_dc the time now is the time
   before scaled by ngspice's iteration counts (rusage, the run at the slowest corner rerun by hand
   both ways).

   | bench | runs in a sign-off | one run before (s) | CPU-min before | share before | one run now (s) | CPU-min now | share now |
   |---|---|---|---|---|---|---|---|
   | power | 93 (3 corners, 30 samples at each) | 42.5 | 65.9 | 37.4% | 42.5 | 65.9 | 42.6% |
   | dc | 93 (3 corners, 30 samples at each) | 20.9 | 32.4 | 18.4% | 18.4 | 28.4 | 18.4% |
   | stability | 33 (3 corners, 30 samples at typical) | 22.4 | 12.3 | 7.0% | 20.0 | 11.0 | 7.1% |
   | load_margin | 3 | 242.7 | 12.1 | 6.9% | 22.0 | 1.1 | 0.7% |
   | limit | 36 (3 corners at two temperatures, 30 samples at slow) | 17.5 | 10.5 | 6.0% | 17.5 | 10.5 | 6.8% |
   | model | 3 | 132.7 | 6.6 | 3.8% | 132.7 | 6.6 | 4.3% |
   | short | 3 | 127.1 | 6.4 | 3.6% | 127.1 | 6.4 | 4.1% |
   | ea_dc | 30 to 33 (30 samples at typical) | 11.4 | 6.3 | 3.6% | 9.2 | 5.1 | 3.3% |
   | load_step | 3 | 112.0 | 5.6 | 3.2% | 112.0 | 5.6 | 3.6% |
   | startup_step | 3 | 110.6 | 5.5 | 3.1% | 110.6 | 5.5 | 3.6% |
   | function | 4 (one for the divider fault) | 71.5 | 4.8 | 2.7% | 16.9 | 1.1 | 0.7% |
   | power_cycle | 3 | 90.5 | 4.5 | 2.6% | 90.5 | 4.5 | 2.9% |
   | pgood_block | 3 | 24.2 | 1.2 | 0.7% | 24.2 | 1.2 | 0.8% |
   | bias_start | 12 (two ramps, six for the start-up fault) | 3.9 | 0.8 | 0.4% | 3.9 | 0.8 | 0.5% |
   | iq | 1 | 25.6 | 0.4 | 0.2% | 11.6 | 0.2 | 0.1% |
   | noise | 3 | 5.6 | 0.3 | 0.2% | 5.6 | 0.3 | 0.2% |
   | psrr | 3 | 5.1 | 0.3 | 0.1% | 5.1 | 0.3 | 0.2% |
   | ea_block | 3 | 3.9 | 0.2 | 0.1% | 3.9 | 0.2 | 0.1% |
   | all | 332 to 335 | | 176.1 | | | 154.7 | |

   The cuts changed no row, corner or sample. Every figure read the same except load_margin's and,
   within their numerical noise, those of the four benches whose steps are now paced.

   | bench | change | work | figures |
   |---|---|---|---|
   | load_margin | a 2.4 ms load ramp in a transient from the 20 mA operating point, in place of a 25-point dc sweep of cold operating points, 4 of which fell back to a transient operating point at typical and at slow | 1 operating point and 1044 time points | 27.748, 33.447, 38.134 mA before, 27.760, 33.455, 38.137 mA now (slow, typical, fast) |
   | function | steps of up to 100 ns, 20 ns before | 5514 to 1145 time points | the same at every corner; the divider fault still reads 1.7175 V |
   | iq | steps of up to 500 ns, 100 ns before | 2059 to 462 time points | the same, 113.94 uA |
   | dc, stability, ea_dc | the plain Newton start of each cold operating point skipped (noopiter), which converged at 1 of the 55 operating points of the three runs | 12%, 11% and 19% fewer iterations | the same at every corner and, to five digits, in six samples rerun both ways |
   | power | a step pacer (below) holds steps of 16 to 20 ns up to 12 us and from 60 to 70 us, about 10 ns from 4.5 to 7 us, and up to 1 us in the hold, 20 ns everywhere before | 3647 to 1537 time points and 8759 to 4612 iterations at typical | the rise -2.1 to +1.0 mV and the fall -1.2 to +1.1 mV over the three corners and ten samples at fast, gate_lag_mv -1.3 to +6.6 mV, every other figure within 0.15 mV or 0.003 us; power-good rises once |
   | power_cycle | the pacer at 16 to 20 ns on the three ramps, 20 ns everywhere before | 6574 to 2163 time points and 15738 to 7008 iterations at fast | restart_overshoot_mv within 0.03 mV, restart_rise_v within 0.8 mV; power-good rises twice |
   | startup_step | the pacer at 8 to 10 ns for 2 us from the start of each load edge, 10 ns everywhere before | 10031 to 703 time points and 21017 to 2218 iterations at fast | up_step_mv +0.7 to +1.0 mV and down_step_mv +0.4 to +0.5 mV, inside or within 0.1 mV of the spread of uniform 8, 9 and 10 ns steps |
   | load_step | the pacer at 4 to 5 ns for 2.5 us from the start of each load edge, 5 ns everywhere before | 10020 to 1324 time points and 20422 to 3132 iterations at fast | within 0.09 mV and 0.001 us on the output, 0.5 mV on x_travel_mv |

   The power bench's steps are held to 20 ns for power-good's rise and fall, and ngspice has one
   maximum step for a whole transient, so the hold from 15 to 60 us, where nothing moves, took 62% of
   its time points. Looser global step control moved the fall threshold at fast by 4.5 mV (100 ns and
   trtol 2), 1.3 mV (200 ns and trtol 1) and 0.8 mV (the KLU solver alone), where pgood_fall_centred
   has 2.2 mV to spare. Instead, the power bench and the three benches that read a restart or load
   edges now pace their own steps: three phases of a sine on bench capacitors, scaled by a window
   source, hold the truncation-error step at the bench's old maximum step where a figure is read, and
   the maximum step is 1 us elsewhere (`doc/design_notes.rst`, "Step pacing in the transient
   benches").

   The figures before are commit 255288c and after commit 5640cf4 (901dd95 for the three other
   benches), each bench run alone with `signoff sim --samples 0 -j 1` at the three corners on the
   extracted blocks, and power also with ten samples at fast. A power-good reading has about 3 mV of
   numerical noise (the output's slope times half a step), gate_lag_mv about 6 mV (it is read at the
   first time point after the output reaches 1.782 V), and the startup_step dips moved by 1.0 to 1.6
   mV between uniform steps of 8, 9 and 10 ns. After the change the whole power bench (93 runs, commit
   5640cf4, two at a time) took 29.5 CPU-minutes by `sweeps/bench_times.py` and gave 1.6088 V for
   pgood_fall_threshold at fast, 1.7448 V for pgood_rise_threshold_mismatch at slow and 1.6182 V for
   pgood_fall_centred at fast, where the results run (73266e1) gave 1.6089, 1.7453 and 1.6182 V. The
   30-sample runs were not made with the old bench.

   One run at its slowest corner, run one after another on this machine at a load average of 2 to 3:

   | bench | one run before (s) | time points before | one run now (s) | time points now |
   |---|---|---|---|---|
   | power | 35.6 (typical) | 3647 | 19.3 (typical) | 1537 |
   | power_cycle | 70.6 (fast) | 6574 | 26.7 (fast) | 2163 |
   | startup_step | 81.0 (typical) | 10032 | 12.1 (slow) | 716 |
   | load_step | 80.7 (fast) | 10020 | 15.0 (slow) | 1324 |

   Scaled by these ratios, the table's one-run times of the four benches become 23.0, 34.2, 16.5 and
   20.8 s, and their CPU-minutes 35.7, 1.7, 0.8 and 1.0, about 42 fewer than the 81.5 that they take
   in the table.

   The drawn blocks' own configurations, each run whole with `signoff run -j 1`:

   | configuration | CPU-min | wall time |
   |---|---|---|
   | eldrail_core | 2.8 | 2 min 59 s |
   | eldrail_pass | 1.1 | 1 min 8 s |
   | eldrail_cout | 0.5 | 33 s |
   | eldrail_divider | 1.2 | 1 min 24 s |

   Taken as 12% off the regulator's benches, the cuts would bring the 99.2 CPU-minutes of the last
   `.ci/run` to about 88. The step pacing takes about 27% off the table's sum, which would bring it to
   about 64. Neither estimate was checked by a `.ci/run`.

Restart soon after a power-down
-------------------------------

power_cycle restarted the input only 10 us after it had reached 0 V and counted power-good's rises
over the whole run. With the time at 0 V as a parameter (gap_us) and restart rows at gaps of 1, 3
and 10 us, the circuit of 599993a failed (``signoff sim``, extracted core, 3.3 V, 90 ohm): at
typical power-good rose twice on the restart ramp with gaps of 1 and 3 us, its first rise at
1.6916, 1.7000 and 1.6985 V for gaps of 1, 3 and 10 us, and at slow the 1 us restart overshot by
136.0 mV with two rises, the first at 1.7773 V.

Cause. With the input at 0 V no device conducts above threshold, so every node that was charged
keeps its charge for tens of us: the bias lines and ngate at 0.5 to 0.9 V, bias_ncascode at 0.5
to 0.65 V (xstart_release partly on), x at 0.6 to 0.85 V. The input's fall also pushes the nodes
on kick capacitors below vss: the amplifier's start to about -0.45 V through its 0.39 pF, the
bias's kick to about -0.3 V through 75 fF from on, which itself stays near 0.38 V. On the next ramp
start lagged the input by that much, the gate was not held low, the bias's kick started the bias
late, and the output lagged the input; the comparator then decided on a slowly rising output from a
bias that was not yet settled, early or late.

Attempts, on a copy of the power_cycle deck with the clear circuit placed at the bench's top level
on hierarchical node names (typical, slow and fast at gaps of 1, 3 and 10 us):

- Bias lines, ngate and bias_ncascode held at vss: power-good rose once everywhere, but at 1.76 to
  1.80 V at slow and typical, outside the window (this agrees with a trial that held the bias
  lines while the input was below 0.3 V: one rise, at 1.784 V). x held at vss as well changed
  nothing.
- Also the bias's kick and on: typical and fast within the window (1.729 to 1.746 V), slow 1.804
  to 1.818 V. The amplifier's start still began at -0.45 V.
- Also start held at vss: slow 1.789 to 1.809 V, typical worse (1.754 to 1.764 V). Held at vss,
  start stays at 0 V on the restart ramp until the clear lets go near an nmos threshold of input,
  while on a first power-up it has followed the ramp from 0 V and stands near 0.9 V by then.
- start tied to vin instead: power-good rose once at 1.730 to 1.746 V at all three corners and
  every gap, overshoot 35 to 64 mV, casc peak 0.13 to 0.20 V (it was 0.66 to 1.47 V).

The kept circuit (bias block, "power-down clear"): hold is charged from vin through a pmos diode
onto 0.8 pF with its well on hold, and is left charged when the input falls. A weak pmos (0.42/4 um)
with its gate on vin passes hold to clear, and a 2/0.5 um nmos with its gate on vin pulls clear
down, so clear rises only once the input is below an nmos threshold. clear holds ngate, kick,
ib_ea, ib_fvf, ib_pg, ib_lim, on, bias_ncascode and the limit's start at vss, and the amplifier's
start and the enable's sense at vin. The limit's start and the enable's sense were not in the
attempts. Both sit on kick capacitors and are pushed below vss by the same fall: the limit's start
takes the next kick from on, and a sense left below vss would let the first inverter see a low
input on a ramp with en low. With the input up, clear is held at vss.

Figures (``signoff sim``, extracted core, d6b44cf): power-good rises once on every restart at 1.7356
to 1.7370 V (typical), 1.7437 to 1.7440 V (slow) and 1.7324 to 1.7335 V (fast) for gaps of 1, 3 and
10 us; overshoot at most 63.7, 58.1 and 31.7 mV; settling 6.3 to 6.7 us. Outside the rows: a 0.2 us
gap at typical (one rise at 1.7368 V, 63.3 mV), ss at 85 C with 0.2 and 1 us (1.7326 and 1.7316
V), ff at -40 C with 3 us (1.7409 V), and 1 us at 2.1 V at slow and typical (1.7309 and 1.7280 V). The figures of hold and of the input where clear acts in the attempts above
came from the copy with the clear at the bench's top level; on the kept circuit they are those of
the review below.

Against the figures of 0bc77ab in "Current limit armed from the start of a ramp" (typical, slow,
fast, same benches, ``signoff sim --samples 0``): the first power-up overshoots by 63.3, 56.9 and
48.8 mV (63.4, 57.2 and 48.8) with power-good rising once at 1.7336, 1.7319 and 1.7326 V (1.7347,
1.7322 and 1.7327); the line step dips 80.9, 123.6 and 55.8 mV as before; the ground current is
115.27 uA as before; the start into a short settles at the same currents and peaks at 46.25, 54.70
and 52.09 mA with the ramp (46.15, 53.78 and 52.57) and 44.60, 46.81 and 48.55 mA with en (44.61,
46.81 and 48.97), against 60 mA. Against 3b4c1d7, the input current with en low is 0.080, 0.082 and
0.095 uA (0.080, 0.082 and 0.096). The drawn core grew from 157,809 to 160,870 um2 and passes DRC,
LVS and core_gain.

A fresh helper read the change and ran 34 cases on it (``signoff sim``, extracted core, no
mismatch, commit d6b44cf) and found no row that fails. Its findings:

- The two devices that make clear both conduct while a falling input is between their thresholds
  and drain hold, the more the slower the fall. At the restart hold read 1.96, 2.10 and 2.16 V
  after a 1 us fall from 3.3 V (fast, typical, slow), 1.62 V at typical after a 10 us fall, 0.98,
  1.28 and 1.62 V after a 100 us fall, and 0.74 V (fast) and 1.42 V (slow) after a 1 ms fall. A
  10 ms fall, run afterwards, left 0.58 V on hold and 0.32 V on clear at fast (1.19 V at slow), but
  the cleared nodes had discharged by themselves (ngate 6 mV, the kick 0 V) and power-good rose
  once, at 1.7335 V (fast) and 1.7310 V (slow), with 54.2 and 30.3 mV of overshoot. The clear was
  left as it is, and its comments and these documents now say what hold does.
- hold sits 0.14 to 0.46 V below a steady input (fast, typical, slow at 3.6 V), carried up by the
  diode's source junction into its well, so a drawn bias block needs a well of its own on hold.
  The comment says so. The substrate pnp of that junction is not in the models.
- After a line step from 3.6 to 2.1 V in 1 us the pmos conducts for more than 25 us while hold
  drains towards the new input. clear peaked at 0.78, 0.27 and 0.045 mV (fast, typical, slow).
- clear falls through 0.3 V on a restart at an input of 0.61 to 0.69 V (fast), 0.79 to 0.83 V
  (typical) and 0.96 to 0.97 V (slow), a little higher on a 1 us ramp.
- With a 1 us fall at slow the whole-run count of power-good's rises read 3, from one time point
  at 1.89 V while the comparator's o2 stayed at 0 V, which points to the integration during the
  fast collapse. The restart ramp itself rose once. A row on a fast fall would need a finer step
  there.
- Cases with one rise on the restart: the rows' own case; 1 us falls at the three corners
  (1.7303 to 1.7435 V, 63.5 mV at most); dips to 0.6, 0.8 and 1.0 V at the three corners (1.7275 to
  1.7526 V, 53.7 mV at most); 100 us falls (1.7325 to 1.7375 V, 63.8 mV at most); 1 ms falls at
  slow and fast; a 1 ms gap at fast and slow (hold still at 1.18 and 1.90 V). Ramps faster than the
  specification's 10 us overshoot: a first power-up in 1 us by 711 mV with clear at 6 uV throughout,
  and a dip to 0.3 V with a 1 us return by 182 to 195 mV (not run without the clear).
- Not run: mismatch samples, falls slower than 10 ms, input ripple, en toggled while clear is
  high, the crossings of the ranges.

Datasheet statements narrowed: power-good after a short, and input ramps
------------------------------------------------------------------------

Two sentences of the datasheet claimed more than the project's rows judge. The short rows run at
the three corners, where slow is at -40 C; runs outside the committed benches (decks not kept, not
repeated for this change) at slow, 3.6 V and 85 C saw power-good rise twice just after a short's
release, both for the short rows' release and for a power-up into the short released later. The
power-up rows ramp the input in 10 us at 20 mA; runs of the same kind with faster ramps carried
the output above 1.8 V with the input until the bias started, and a 10 us ramp at 0.1 mA overshot
by more than the power-up row's 90 mV. No specification row is missed by either: the operating
conditions and the current limit section of ``doc/datasheet.rst`` now say where each figure holds.
No row was added for either case, and no device was changed.
