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
20 uA gave 39.8 and 32.7 degrees (stability, typical). A larger Cc carries the lead back, and 5 pF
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
