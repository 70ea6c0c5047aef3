* Synthetic input for the dual deck's crosstalk block (tests/test_dual_crosstalk.py), not a
* circuit: d = V(OP_B) - V(ON_B) and the controller's mark as functions of the clock edge k
* (12.5 ns + k 50 ns). Marks 1 on edges 20-26 and 40-46, 2 on s_lo..s_hi, 3 on 50-56, as the
* controller's 3rd to 9th decisions of each part. d = -150 mV up to edge 47, -168 mV after
* (B's gain 9 over 2 mV); on the mark-2 edges, alt with alternating sign (+ on even k); extra
* on edge extrak; a drift of drift volts an edge throughout.
.param alt=0.9m drift=0 extra=0 extrak=30 s_lo=30 s_hi=36 pol=1
.subckt tdut
Bk kk 0 V = floor((time - 12.5n + 25n)/50n)
Bd dd 0 V = (V(kk) > 47.5 ? -0.168 : -0.150)
+    + ((V(kk) > s_lo - 0.5 && V(kk) < s_hi + 0.5) ? alt*(1 - 2*(floor(V(kk) + 0.5) - 2*floor(V(kk)/2 + 0.25))) : 0)
+    + (abs(V(kk) - extrak) < 0.5 ? extra : 0) + drift*V(kk)
Bop op_b 0 V = 0.9 + 0.5*pol*V(dd)
Bon on_b 0 V = 0.9 - 0.5*pol*V(dd)
.ends
XDUT tdut
Bm kn 0 V = floor((time - 12.5n)/50n) + 1
Bx nxm 0 V = (V(kn) > 19.5 && V(kn) < 26.5) ? 1 : (V(kn) > s_lo - 0.5 && V(kn) < s_hi + 0.5) ? 2
+    : (V(kn) > 39.5 && V(kn) < 46.5) ? 1 : (V(kn) > 49.5 && V(kn) < 56.5) ? 3 : 0
