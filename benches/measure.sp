* kagtac measure: power-up, a discarded hold frame, then offset, slope and six intervals at 1 MS/s with q1 falling
.include frame_rig.spice
.param rise=0 sel=0
.include measure_frames.spice
.end
