* rejected_deck    a deck that ngspice refuses
* The bipolar below names no model, so ngspice stops before any analysis.
Vdd vdd 0 1.2
R1  vdd 0 1k
Q1  vdd out

.control
op
echo "misa: candidate = 0"
echo "misa: done = 1"
.endc

.end
