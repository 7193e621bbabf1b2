# taps and end caps from our own slices
tapcell \
  -distance 14 \
  -tapcell_master wufas__tap \
  -endcap_master wufas__end
