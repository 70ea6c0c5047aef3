# Sizing tables

`python3 sizing/sweep.py` (from the project root) regenerates every table in `sizing/tables/`.
It needs ngspice on PATH and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and stops with
a message naming what is missing. It loads the kit's continuous model files per corner, in the order
the sign-off runs write them (fet, res and cap parameters; model files; process corner; res/cap
corner), runs ngspice in batch on one thread, two corners at a time, in a temporary folder, and
takes a few seconds. The tables are committed beside the script; edit the script, not the tables.

Corners, as in the locked limits: tt (tt, 1.8 V, 27 C, res/cap nominal), ss_cold (ss, 1.62 V,
-40 C, high), ss_hot (ss, 1.62 V, 125 C, high), ff_hot (ff, 1.98 V, 125 C, low).

| table | what it holds |
|---|---|
| `gmid_nfet_01v8.md`, `gmid_nfet_01v8_lvt.md`, `gmid_pfet_01v8.md`, `gmid_pfet_01v8_lvt.md`, `gmid_pfet_01v8_hvt.md` | At VDS = VDD/2, W = 5 um, L = 0.15 (0.18 too for nfet_01v8 and pfet_01v8), 0.5, 1, 2, 4 um; for nfet_01v8 also the design's own sizes 20/1 (tail unit), 22/1 (pair), 0.42/12 (bias diode unit), 0.72/12 (trim unit) and 0.5/20; pfet_01v8_lvt at 5/0.35 and 8/2 (bias mirror); pfet_01v8_hvt at L = 0.15, 0.18, 0.5 (latch logic): VGS, ID/W, ft = gm / (2 pi (Cgg + Cgso + Cgdo)), gm/gds and the model's Vth at gm/ID = 5, 10, 14, 18, 22 and the peak gm/ID, per corner. Off current per um at VGS = 0, VDS = VDD, and Vth there. |
| `switch.md` | Candidate input switches between 0.9 V nodes: on-resistance x W with the gate at the rail, off leakage per um with 0.1 V across, gate charge moved per um of W (bound on charge injection), threshold with body effect. |
| `res_high_po.md` | Ohms per square (drawn W) and end resistance for W = 0.35, 0.69, 1, 1.41 um at each corner's temperature and res corner; the ratio of .noise output to 4kTR (1.00: the resistor makes its thermal noise). |

What the tables show that the design leans on:
- nfet_03v3_nvt at L = 0.5 um is the only candidate under 5 kohm um at every corner; its worst is
  ss_hot (hot mobility), not ss_cold. nfet_01v8 and nfet_01v8_lvt reach 10^5 to 10^6 ohm um at
  ss_cold (review table, DR-7).
- pfet_01v8 at L = 0.15 um leaks about 130 nA/um at ff_hot (VDS = 1.98 V); at L = 0.18 um, about
  1.4 nA/um. Logic PMOS that sit off in power-down want L = 0.18 um.
- The kit's nfet_01v8 model at W = 0.42, L = 20 um stops ngspice at -40 C (Pclm below zero, a fatal
  model check); the trim-unit row uses W = 0.5 um, which runs at every corner.
