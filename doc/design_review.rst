Second review of the plan: cases that held
==========================================

Three cases came from a second reading of the plan and its specification,
with nothing simulated. Each was run here as the shortest simulation that
shows it: a fully differential model of the SHA's network from ideal
elements (ideal switches, capacitors, a high-gain or one-pole VCVS op-amp),
one deck per case under ``tests/cases/``, run by ``tests/cases.test`` in
``tclsh tests/all.tcl``. These models are test fixtures of the measurement
rules, never a signed-off block. All three cases held. Figures below are
from ``tclsh tests/all.tcl`` on the commit that added this file.

Case 1: a sample phase too short to acquire goes unseen
-------------------------------------------------------

No locked row sees the input acquisition error. The settling figure compares
a held sample with itself after a longer hold, and the transfer bench uses
DC levels, where each plate arrives from the same voltage it goes to. With
Cin = Cfb = 0.5 pF, S2 of 3 kohm (1.5 ns) and 8 ns of tracking, the
alternating full-scale input holds 1.9807 V for 2 V: an error of -0.963 %
(hand value -2e/(1+e), e = exp(-8/1.5), -0.961 %), while the settling-style
figure reads 5e-5 % and the DC transfer gain error -0.002 %.

Rule: a project row ``acquisition`` in ``signoff/sha.toml``, at the 9
corner-temperatures: the end-of-hold output for the alternating full-scale
input against the output for the same level held at DC, within +-0.1 %. Its
bench is not built (the SHA is not), so the row is open in
``signoff/pending``. At the switch level the tgate bench already holds the
tracking error of a full-scale step through tgate_s2 onto 0.4 pF in the 8 ns
track time to 0.01 % (row ``tgate_s2_track``, met).

Case 2: a hold phase that outlasts clk reads settled too late
-------------------------------------------------------------

If the clock generator lengthens hold past clk's rising edge, the next
stage (on inverted clk) has already sampled. With tau = 1 ns (one-pole
op-amp at beta 0.5) and hold ending 2 ns after clk rises, the error at the
SHA's own end of hold reads -0.050 % (passes the 0.1 % row) while at the
next stage's sampling instant, clk rise plus a 0.3 ns clk-fall-to-phi1-fall
delay, it is -0.274 % (fails). The case's 0.37 % assumed no delay; the
conclusion is the same.

Rule: every end-of-hold figure is read at clk's rising edge plus the
measured delay from clk's falling edge to phi1's falling edge, the instant an
identical next stage samples. Written into the bench notes of
``signoff/sha.toml``; the benches are not built.

Case 3: one bottom plate per side cannot carry both capacitors' charge
----------------------------------------------------------------------

In hold, Cfb's bottom plate goes to the output and Cin's to vcm, so each has
its own S2 and its own net. With S1 still on when S2 opens, and 0.5 mV and
3 mV (differential) injected on Cin's and Cfb's plates, the one-plate
reading on Cin gives -0.50 mV (passes), the two-plate charge formula
(1 + Cp/Cs) dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs gives -1.75 mV
(fails), and the output form Vout,d/2 - Vin,d gives +1.739 mV. The formula
and the output form agree in size within 1 %, and differ in sign: the output
carries the top-plate charge change as minus itself. The plan's one-point
check of the pedestal against the output form must compare with minus the
figure.

Rule: two S2 switches per side; the SHA's top cell labels bot_in_p,
bot_fb_p, bot_in_n and bot_fb_n beside top_p, top_n and phi1 to phi3; the
pedestal is the two-plate formula; its one-point check is against minus the
output form. Written into the transfer bench's notes in ``signoff/sha.toml``;
the bench and the SHA are not built.

Review of the op-amp's first cut and of plan section 14
=======================================================

The findings F6 to F8 and R14 to R18 (the design review, "Review of the
op-amp's first cut, and of plan section 14"), each with what covers it in
the project now; doc/review.md holds the same rows with where each is built.

=======  ===========================================================  ==========================================================
finding  what it says                                                 covered by
=======  ===========================================================  ==========================================================
F6       four op-amp rows listed out of reach on an estimate          signoff/pending and doc/attempts/opamp.md: unmet, not out
                                                                      of reach, each reason naming its run; no test reads them
F7       the hand model miscounts the switches and the hold load      nothing yet: the switch-set fixture is not built (pending
                                                                      nutcap:analysis:sizing names the three figures)
F8       two configurations share one bench name                      tests/configs.test (configs-bench-files, -clash, -garbled)
R14      S3a's resistance sits inside the hold loop                   nothing yet: no bench has the hold switches' Ron in beta
R15      nothing makes the hold outlast the read                      nothing yet: the clocks bench is not built
R16      a class-AB input stage cannot speed the outputs              nothing yet: the re-planned op-amp is not drawn
R17      a row once met fails CI when missed                          the SHA's rows are all open; architectures are tried in
                                                                      analysis/attempts/ before a row is held
R18      the run budget passes CI's 60 minutes                        doc/budget.md, "Against 60 minutes on 2 cores"
=======  ===========================================================  ==========================================================
