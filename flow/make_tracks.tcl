# ----------------------------------------------------------------------------
# make_tracks.tcl  Routing tracks on the standard-cell pin grid
# ----------------------------------------------------------------------------

# The platform's own file swaps the 0.42 and 0.48 pitches on Metal1 to Metal4
# and spaces Metal5 at 3.48, so pins fall between tracks. These take the tech
# LEF's pitches, 0.48 (the site width) across and 0.42 (a ninth of the row) up.
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42

# Top metals as the platform has them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
