* kagtac measure with q2 rising: the same frames through the other Q pin and the other edge
.include frame_rig.spice
.param rise=1 sel=1
.include measure_frames.spice
.end
