* Deskew line loads

* sampler_copies2 merges both samplers into one instance and is written with the merged line.
* A seeded run takes the separate samplers, each with its own draws.
.lib merged
xsampler out out_b 0 q vdd 0 sampler_copies2
.endl

.lib separate
xsampler_rise out out_b 0 q_rise vdd 0 sampler
xsampler_fall out out_b 0 q_fall vdd 0 sampler
.endl
