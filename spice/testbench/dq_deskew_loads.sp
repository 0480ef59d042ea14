* Deskew line loads
* A nominal run merges the rise and fall samplers into one instance (sampler_copies2, which the
* bench writes with the merged line). A seeded run keeps each sampler with its own draws.

.lib merged
xsampler out out_b 0 q vdd 0 sampler_copies2
.endl

.lib separate
xsampler_rise out out_b 0 q_rise vdd 0 sampler
xsampler_fall out out_b 0 q_fall vdd 0 sampler
.endl
