# Sink pair drivers, placed above isrc_n

# Width per finger and fingers, the same for H and D. The pull-up PMOS sit in
# an n-well of their own on vswn, so their bodies follow their sources, and
# vswn runs between the inputs.
core::drivers drivers_n {pullup {4 7} pulldown {1.5 2}} {wnh vswn wnd snh vssa snd} \
    vssa vswn wnh wnd snh snd
