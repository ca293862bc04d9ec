* Known-answer fixture of the mimcap bench (ideal capacitors): c_50f_ff 47.0, c_100f_ff 97.0, c_400f_ff 403.0; ctop_50f_ff 0.31, cbot_50f_ff 0.83, ctop_100f_ff 0.52, cbot_100f_ff 1.37, ctop_400f_ff 1.61, cbot_400f_ff 3.90 fF.
* C between the plates, and from each plate to ground, each value its own.
.subckt mimcap_50f top bot
C1 top bot 47f
Ctop top 0 0.31f
Cbot bot 0 0.83f
.ends
.subckt mimcap_100f top bot
C1 top bot 97f
Ctop top 0 0.52f
Cbot bot 0 1.37f
.ends
.subckt mimcap_400f top bot
C1 top bot 403f
Ctop top 0 1.61f
Cbot bot 0 3.90f
.ends
