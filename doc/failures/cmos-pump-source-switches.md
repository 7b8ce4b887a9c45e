# Pump switches at the supply side upset the bias lines

The first pump put its up and down switches between the supplies and the current sources, and turned the pump off for PRESET by pulling the cascode gates to the rails. After PRESET fell, the cascode gate lines (about 1.5 pF each, fed from the bias nodes through transmission gates) took about 10 ns to recover, and over that time the down current was a fraction of the up current. The pump bench read a net charge of 280 fC a cycle, or an apparent static error near 200 ps. The source nodes also swung by about 90 mV on every pulse and kicked the shared gate lines through the gate-source capacitance.

The sources now run all the time and their current is steered, either to OUT or to a dump node. PRESET acts on the steering commands only, so the bias lines never move. A first version dumped into the replica node, which made the replica loop carry the main currents whenever only one side was on, so a separate unity-gain buffer on 3.3 V now holds the dump node near OUT.
