* Known-answer fixture of the caparray bench (ideal capacitors): cin_p_ff 560, cfb_p_ff 530, ratio_p 1.056604, cx_in_p_ff 1.3, cx_fb_p_ff 2.1, ctop_p_ff 14.4, cbot_in_p_ff 26.4, cbot_fb_p_ff 33.7; cin_n_ff 590, cfb_n_ff 540, ratio_n 1.092593, cx_in_n_ff 3.4, cx_fb_n_ff 4.7, ctop_n_ff 25.1, cbot_in_n_ff 38.3, cbot_fb_n_ff 45.1.
* Cin and Cfb of each side; each net's own capacitance to vss; one coupling
* from each top net to each bottom net of the other side.  A figure of the
* bench reads every capacitor between the net it drives and the nets held:
* ctop_p = Ctp + Cx1 + Cx2 = 11 + 1.3 + 2.1 fF, ctop_n = Ctn + Cx3 + Cx4 =
* 17 + 3.4 + 4.7 fF, cbot_in_p = Cbip + Cx3 = 23 + 3.4 fF, cbot_fb_p = Cbfp
* + Cx4 = 29 + 4.7 fF, cbot_in_n = Cbin + Cx1 = 37 + 1.3 fF, cbot_fb_n =
* Cbfn + Cx2 = 43 + 2.1 fF; cx_in_p = Cx1, cx_fb_p = Cx2, cx_in_n = Cx3,
* cx_fb_n = Cx4.
.subckt caparray top_p top_n bot_in_p bot_fb_p bot_in_n bot_fb_n vss
Cinp top_p bot_in_p 560f
Cfbp top_p bot_fb_p 530f
Cinn top_n bot_in_n 590f
Cfbn top_n bot_fb_n 540f
Ctp top_p vss 11f
Ctn top_n vss 17f
Cbip bot_in_p vss 23f
Cbfp bot_fb_p vss 29f
Cbin bot_in_n vss 37f
Cbfn bot_fb_n vss 43f
Cx1 top_p bot_in_n 1.3f
Cx2 top_p bot_fb_n 2.1f
Cx3 top_n bot_in_p 3.4f
Cx4 top_n bot_fb_p 4.7f
.ends
