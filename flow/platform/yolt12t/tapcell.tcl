# ---------------------------------------------------------------------------
# tapcell.tcl: well taps in every row
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] tap_distance.tcl]

# LU.2 allows 15 um from any point of a well to a tap, and a tap serves both
# of its sides. Each row holds a tap every 26 um (twice the distance below),
# and the rows that share its wells hold theirs half-way between, so no site
# lies more than 13 um across from a tap of its well; the first and last rows
# lack a neighbour for one well and take a tap every 13 um. The margin is
# 2 um, and the check below measures it again with the rows' height.
tapcell \
  -distance 13 \
  -tapcell_master $::env(TAP_CELL_NAME)

set template [file join $::env(YOLT_HOME) template yolt12t.toml]
yolt_check_tap_distance $::env(TAP_CELL_NAME) \
  [yolt_template_value $template max_tap_distance] \
  [yolt_template_value $template nwell_bottom]
