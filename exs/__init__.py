"""exor-strip: an add-on SKY130 standard-cell library that drops into sky130_fd_sc_hd rows."""
