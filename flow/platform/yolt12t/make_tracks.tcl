# ---------------------------------------------------------------------------
# make_tracks.tcl: routing tracks on the cells' pin grid
# ---------------------------------------------------------------------------

# li1 and met1 tracks cross at every pin point of the cells (0.23 um plus
# 0.46 um steps across, 0.17 um plus 0.34 um steps up); twelve met1 tracks
# fit a 4.08 um row, so flipped rows keep the same grid.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
