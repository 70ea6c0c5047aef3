* The drawn tops' wiring between their blocks, as named bench capacitors, for the decks that wire
* the blocks by hand (preamp, biasup, biasloop). Each value is the top's C-only extraction less
* the blocks' own extractions on the same nets (signoff extract signoff/gustwake_top.toml and
* signoff/gustwake_dual.toml at 9ba1232); resistance is not extracted.

* One channel's lines between its blocks: OP, ON from the trim DAC to the preamp and the latch,
* GP, GN from the switches to the pair. Equal in both tops (channel B is A's mirror image).
.subckt top_wiring_channel OP ON GP GN VBT VDD VSS
COP OP VSS 3.37f
CON ON VSS 4.86f
COPON OP ON 2.20f
COPVBT OP VBT 0.23f
CONVBT ON VBT 0.22f
CGP GP VSS 1.42f
CGN GN VSS 1.38f
CGPVDD GP VDD 0.49f
CGNVDD GN VDD 0.48f
CGPGN GP GN 0.10f
.ends top_wiring_channel

* The single top's VBT and VBD from the bias to the preamp's tail and the trim DAC
.subckt top_wiring_lines VBT VBD VSS
CVBT VBT VSS 38.8f
CVBD VBD VSS 3.34f
CVBTVBD VBT VBD 0.20f
.ends top_wiring_lines

* The two-channel top's VBT and VBD from the bias at its axis to both channels
.subckt top_wiring_lines_dual VBT VBD VSS
CVBT VBT VSS 65.3f
CVBD VBD VSS 31.5f
CVBTVBD VBT VBD 0.68f
.ends top_wiring_lines_dual
