* garbled_print    a deck whose printed figure does not parse
Vdd vdd 0 1.2
R1  vdd 0 1k

.control
op
echo "misa: candidate = 0"
echo "misa: current_ua = twelve"
echo "misa: done = 1"
.endc

.end
