* missing_figure    an idle deck that prints only part of its figures
Vdd vdd 0 1.2
R1  vdd 0 1k

.control
op
let current_ua = -i(vdd) * 1e6
echo "misa: candidate = 0"
echo "misa: current_ua = $&current_ua"
echo "misa: done = 1"
.endc

.end
