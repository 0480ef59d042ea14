* Strobe delay line loads

* strobe_load_copies8 merges a phase's eight loads into one instance and is written with the
* merged line. A seeded run takes the separate loads, each with its own draws.
.lib merged
xload strobe vdd 0 strobe_load_copies8
xload_b strobe_b vdd 0 strobe_load_copies8
.endl

.lib separate
xload1 strobe vdd 0 strobe_load
xload_b1 strobe_b vdd 0 strobe_load
xload2 strobe vdd 0 strobe_load
xload_b2 strobe_b vdd 0 strobe_load
xload3 strobe vdd 0 strobe_load
xload_b3 strobe_b vdd 0 strobe_load
xload4 strobe vdd 0 strobe_load
xload_b4 strobe_b vdd 0 strobe_load
xload5 strobe vdd 0 strobe_load
xload_b5 strobe_b vdd 0 strobe_load
xload6 strobe vdd 0 strobe_load
xload_b6 strobe_b vdd 0 strobe_load
xload7 strobe vdd 0 strobe_load
xload_b7 strobe_b vdd 0 strobe_load
xload8 strobe vdd 0 strobe_load
xload_b8 strobe_b vdd 0 strobe_load
.endl
