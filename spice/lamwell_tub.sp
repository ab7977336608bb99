* tub junctions of a row: isolated p-well to deep n-well, substrate to deep n-well
* the model cards are the kit's pw2dn and ps2dn cards without rs. The kit gives rs as 900e-12 per
* unit of area, which leaves a few picohm and about 1e11 S inside each junction. That conductance
* puts a 2^-16 A error into every tub junction's current and stalls KLU, while its drop is nil.

.subckt lamwell_tub_pw a c area=1 perim=1
dtub a c lamwell_tub_pw_junction area={area} pj={perim}
.model lamwell_tub_pw_junction d 
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends lamwell_tub_pw

.subckt lamwell_tub_ps a c area=1 perim=1
dtub a c lamwell_tub_ps_junction area={area} pj={perim}
.model lamwell_tub_ps_junction d 
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 1.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends lamwell_tub_ps
