# Source pair drivers, placed above isrc_p

# Width per finger and fingers, the same for H and D. The columns keep vdda
# between the inputs and vssa between the outputs.
core::drivers drivers_p {pullup {4 2} pulldown {3.5 4}} {vswp wph vdda wpd sph vssa spd} \
    vswp vdda wph wpd sph spd
