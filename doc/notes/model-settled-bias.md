# Model: decks started from the settled switched-capacitor bias

## 1. Design

The switched-capacitor reference in cells/bias.sp carries no DC current through its capacitors, so an operating point stands on its resistor start-up paths. From there the loops take 100 to 200 ns to settle, longer than any gain run of the model bench. Every deck of the bench that holds the bias block now starts it from the last point of a 300 ns run of the block alone (benches/bias.py, settled_state), given as .ic lines. The table below lists the decks.

| Deck | Source of the .ic lines | vbp net |
|---|---|---|
| ring table (bands, fine span, drift points) | ring.simulate, as in the ring bench | vbp |
| ring gains | ring.bias_start through ring.deck | vbp |
| detector (front end with the replayed ring) | gains.bias_state | vbias |
| pumps | gains.bias_state | vbp |
| noise kicks | ring.bias_start through ring.deck | vbp |

The settled state costs about 85 CPU s a temperature. It is kept once for each header text, netlist and supply, with the .temp line read as a number, so the header copies that the ring table and the gain sets make for the same temperature share one run. At tt the bench therefore runs three settled states (25, -40 and 125 C) and at ss and ff two.

The noise budget's .noise of the bias block is still taken at its operating point with the reference stopped, that is on the start-up resistors, which carry the running currents.

## 2. Failures met

The first runs of the bench on the new core (tt and ss) stopped in the ring gains. ring.deck now also writes the two header probe currents, 13 vectors in place of 11, and the bench read 11. The ring gains and the noise kicks now read all 13.

The noise budget at tt then stopped in its supply deck, because fine_dac gained a vss pin when its fingers were summed at vss. The deck now wires it.
