.. ============================================================================
.. noise_direction.rst   coupling noise along the skewed chain
.. ============================================================================

Coupling noise along the skewed chain
=====================================

1. Fixture
----------

The fixture is the coupling-noise structure of section 5 and Fig. 9 of the
skewed-logic paper. A kit sg13g2_inv_4 aggressor, driven by an input edge of
20 ps at 100 ps, couples through C_C onto the victim node. The victim gate holds
that node at its steady level and drives the affected gate, which drives the
succeeding gate. The output of the succeeding gate is left open.

The victim node carries 25 fF in steady state, not counting C_C. Its device
capacitance (the victim gate's drain and the affected gate's input) is taken
from an AC run at 1 GHz at the operating point, and a grounded wire capacitor
makes up the rest, so every case sees the same coupling ratio for a given C_C.

A case fails when the output of the affected gate crosses the static noise
margin point of the succeeding gate, which is the input voltage where that
gate's gain is -1. A rising glitch is compared with the lower point (V_IL) and a
falling glitch with the upper point (V_IH). The failing C_C is searched by
bisection over 0 fF to 512 fF in nine steps after one run at 512 fF, which
resolves it to 1 fF. The affected output is observed for 2 ns after the
aggressor edge.

2. Cases
--------

The planned noise bench places gates of one skew class in every position. In
the pipeline chain the classes alternate, so a LO-skew victim drives a HI-skew
affected gate against falling noise, and a HI-skew victim drives a LO-skew
affected gate against rising noise. A LO-skew victim holds its node high through
its weak PMOS and a HI-skew victim holds its node low through its weak NMOS. The
six cases are listed in the following table.

============ ============== =================== ============= =============
Case         Aggressor out  Victim, held level  Affected      Succeeding
============ ============== =================== ============= =============
static fall  falling        sg13g2_inv_1, high  sg13g2_inv_1  sg13g2_inv_1
static rise  rising         sg13g2_inv_1, low   sg13g2_inv_1  sg13g2_inv_1
plan fall    falling        tiskew_invl_1, high tiskew_invl_1 tiskew_invl_1
chain fall   falling        tiskew_invl_1, high tiskew_invh_1 tiskew_invl_1
plan rise    rising         tiskew_invh_1, low  tiskew_invh_1 tiskew_invh_1
chain rise   rising         tiskew_invh_1, low  tiskew_invl_1 tiskew_invh_1
============ ============== =================== ============= =============

3. Results
----------

Every figure below was produced by benches/study_noise_direction.sp at the tt
corner (1.2 V, 25 C) on the schematic netlists, with one ngspice thread and a
time step of at most 1 ps. The deck is run with ngspice -b from a folder that
holds the kit's .spiceinit, with PDK set to ihp-sg13g2, and takes about 30 s. A
run with a 0.25 ps step gave the same failing values for the first tiskew_invh_1.

The figures are those of the redrawn tiskew_invh_1 (one 1.12 um PMOS and two
stacked 0.30 um NMOS), and the 0.25 ps run was not repeated for it. The first
tiskew_invh_1, with two PMOS fingers of 1.11 um, had failed the chain cases at
30 fF and 44 fF and the plan rise case at 74 fF.

The static noise margin points of the succeeding gates are given in the
following table.

============= ======== ========
Gate          V_IL, V  V_IH, V
============= ======== ========
sg13g2_inv_1  0.529    0.678
tiskew_invl_1 0.460    0.606
tiskew_invh_1 0.632    0.764
============= ======== ========

The failing coupling of each case is given in the following table, with the
device share of the 25 fF victim capacitance.

============ ================== ============ ================
Case         Device share, fF   Threshold, V Failing C_C, fF
============ ================== ============ ================
static fall  4.47               V_IL 0.529   64
static rise  4.47               V_IH 0.678   92
plan fall    2.83               V_IL 0.460   51
chain fall   3.33               V_IL 0.460   32
plan rise    3.80               V_IH 0.764   67
chain rise   2.86               V_IH 0.764   35
============ ================== ============ ================

Every case failed at 512 fF. In a sweep of C_C over 0 fF to 512 fF in 16 fF
steps, observed for 5 ns, every sampled value below a case's failing C_C passed
and every value at or above it failed, and no crossing came after the 2 ns
window.

4. Discussion
-------------

The chain's arrangement fails at a lower coupling than the plan's in both
directions, at 32 fF against 51 fF for falling noise and 35 fF against 67 fF
for rising noise. The victim and succeeding gates are the same in each pair,
so the difference comes from the affected gate. A HI-skew affected gate switches
at a high input voltage and a LO-skew one at a low input voltage, so in the
chain a shallow dip or bump on the weakly held victim node is enough to turn on
the affected gate's strong network. The planned bench measures the least
sensitive arrangement, and the chain fails at 37% to 48% less coupling than it
finds.

Both chain cases stay above the 10 fF floor of the specification's noise rows
at schematic level. The skewed rows of the noise bench should use the chain's
arrangement, which is the one the routed block contains. No cell was resized
for this study.
