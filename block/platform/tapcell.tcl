# -----------------------------------------------------------------------------
# tapcell.tcl  ocring_tap_1 at both ends of every row
# -----------------------------------------------------------------------------
# Every compartment ties its own wells, so no tap is needed inside a row. The
# end taps close the row's NWell and pSD edges.
cut_rows -endcap_master ocring_tap_1
place_endcaps -left_edge ocring_tap_1 -right_edge ocring_tap_1
