* Synthetic input for the crosstalk deck's measurement block (tests/test_crosstalk.py), not a
* circuit: the searches' done flags rise at 1.0, 1.25, 1.5, 2.0, 2.5 and 3.0 us, and vdb holds
* each search's result (volts) for 50 ns from its flag, 0.1 V elsewhere; naerr = aerr throughout.
.param c=16.557m w=16.566m h=16.566m fr=16.558m ff=16.566m h2=16.558m aerr=0
Bvdb vdb 0 V = (time > 1.0u && time < 1.05u) ? c : (time > 1.25u && time < 1.3u) ? w
+    : (time > 1.5u && time < 1.55u) ? h
+    : (time > 2.0u && time < 2.05u) ? fr : (time > 2.5u && time < 2.55u) ? ff
+    : (time > 3.0u && time < 3.05u) ? h2 : 0.1
Vnc nc 0 pwl(0 0 1.0u 0 1.0002u 1)
Vnw nw 0 pwl(0 0 1.25u 0 1.2502u 1)
Vnh nh 0 pwl(0 0 1.5u 0 1.5002u 1)
Vnr nr 0 pwl(0 0 2.0u 0 2.0002u 1)
Vnf nf 0 pwl(0 0 2.5u 0 2.5002u 1)
Vnh2 nh2 0 pwl(0 0 3.0u 0 3.0002u 1)
Bae naerr 0 V = aerr
