* Two-channel harness of the dual and dual_power decks (bench parts only): the macro and its bench
* parts (harness_dual_macro.inc), with the logic and the dual bench controller in d_cosim
* (benches/cosim/dual_tb.v) and the bridge DACs.
* The deck provides: supplies vdd (measured, VDD), vdl (bench logic, own supply) and vbr (bias
* reference); the clock source node clksrc; and vow, the controller's one_wake (0 or {vdd}).
* The harness provides: what harness_dual_macro.inc provides (ready, cal and both trim codes as
* numbers nrdy, ncal, ntrima, ntrimb among them), and the controller's digital outputs
* ddone dpdreq e6..e0 for the deck's measurements.
.include $ROOT/benches/include/harness_dual_macro.inc

* Logic and bench controller: reset, pd_req, both inputs, checks (benches/cosim/dual_tb.v)
.model du_tb d_cosim simulation="$ROOT/build/cosim/dual_tb.so"
AOW [vow] [dow] gw_adc
ALOGIC [dclk ddeca ddecb dow] [dpd dcal dta6 dta5 dta4 dta3 dta2 dta1 dta0
+    dtb6 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 drdy dpdreq ddone e6 e5 e4 e3 e2 e1 e0
+    va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0
+    vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0] du_tb
* Bridge inputs vda and vdb (volts): the controller's signed codes (10 uV units) through bench DACs
AVDA [va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0]
+    [aa11 aa10 aa9 aa8 aa7 aa6 aa5 aa4 aa3 aa2 aa1 aa0] gw_num
BVDA vda 0 V = 1e-5*(-2048*V(aa11) + 1024*V(aa10) + 512*V(aa9) + 256*V(aa8) + 128*V(aa7) + 64*V(aa6)
+    + 32*V(aa5) + 16*V(aa4) + 8*V(aa3) + 4*V(aa2) + 2*V(aa1) + V(aa0))
AVDB [vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0]
+    [ab11 ab10 ab9 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0] gw_num
BVDB vdb 0 V = 1e-5*(-2048*V(ab11) + 1024*V(ab10) + 512*V(ab9) + 256*V(ab8) + 128*V(ab7) + 64*V(ab6)
+    + 32*V(ab5) + 16*V(ab4) + 8*V(ab3) + 4*V(ab2) + 2*V(ab1) + V(ab0))
