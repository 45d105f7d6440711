# Units are named by pattern row and column, bottom row 0, so in check_pair
# row 1 reads D B A A B D and row 2 reads D A B B A D. Moves and cuts are in nm.

[[case]]
name = "pair_clean"
design = "check_pair.toml"
spread_nm = 0

[[case]]
name = "pmos_pair_clean"
design = "check_pmos_pair.toml"
spread_nm = 0

# One A unit of four moved 4 nm puts the A centroid 1 nm off
[[case]]
name = "centroid_one_dbu_apart"
design = "check_pair.toml"
move = {unit = [1, 2], by = [4, 0]}
spread_nm = 1

[[case]]
name = "centroid_one_dbu_apart_in_y"
design = "check_pair.toml"
move = {unit = [2, 2], by = [0, -4]}
spread_nm = 1

# 5 nm over four units is 1.25 nm, just past one database unit
[[case]]
name = "centroid_a_past_one_dbu"
design = "check_pair.toml"
move = {unit = [1, 2], by = [5, 0]}
spread_nm = 1.25
fails = "centroid: devices A and B have centroids 1.2 nm apart"

[[case]]
name = "centroid_b_past_one_dbu"
design = "check_pair.toml"
move = {unit = [2, 2], by = [0, -5]}
spread_nm = 1.25
fails = "centroid: devices A and B have centroids 1.2 nm apart"

# check_centre has its unit device A alone at row 2, column 2, inside eight
# B units and a ring of dummies. Moving A moves its centroid by the whole move.
[[case]]
name = "centre_clean"
design = "check_centre.toml"
spread_nm = 0

[[case]]
name = "centre_unit_one_dbu_off"
design = "check_centre.toml"
move = {unit = [2, 2], by = [1, 0]}
spread_nm = 1

[[case]]
name = "centre_unit_past_one_dbu"
design = "check_centre.toml"
move = {unit = [2, 2], by = [2, 0]}
spread_nm = 2
fails = "centroid: devices A and B have centroids 2.0 nm apart"

# Moved 2 nm in y, the unit device loses its wiring, and the check finds no
# A gate at all
[[case]]
name = "centre_unit_moved_off_its_wiring"
design = "check_centre.toml"
move = {unit = [2, 2], by = [0, 2]}
fails = "centroid: device A: 0 gates extracted, the pattern has 1"

# One B unit of eight moved 9 nm puts the B centroid 1.125 nm off
[[case]]
name = "centre_ring_unit_past_one_dbu"
design = "check_centre.toml"
move = {unit = [1, 1], by = [9, 0]}
spread_nm = 1.125
fails = "centroid: devices A and B have centroids 1.1 nm apart"

[[case]]
name = "group_a_short"
design = "check_pair.toml"
delete = [1, 2]
fails = "centroid: device A: 3 gates extracted, the pattern has 4"

[[case]]
name = "group_b_short"
design = "check_pair.toml"
delete = [2, 2]
fails = "centroid: device B: 3 gates extracted, the pattern has 4"

[[case]]
name = "row_without_end_dummies"
design = "check_bare_row.toml"
fails = "ends in an active gate"

[[case]]
name = "ptap_ring_gap"
design = "check_pair.toml"
cut_ring = 5
fails = "guard ring: 24 of 24 sg13_lv_nmos gates lie inside no closed ptap ring"

[[case]]
name = "ntap_ring_gap"
design = "check_pmos_pair.toml"
cut_ring = 5
fails = "guard ring: 24 of 24 sg13_lv_pmos gates lie inside no closed ntap ring in their n-well"

[[case]]
name = "ring_supply_unlabelled"
design = "check_pair.toml"
drop_label = "VSS"
fails = "not on a VSS label"

[[case]]
name = "ring_contacts_removed"
design = "check_pair.toml"
drop_ring_contacts = true
fails = "ptap ring at (-1.005, -1.675) um is split over nets $1, VSS"

# ends_rows reads D A B A B D in both rows and ends_mirror D B B A A B B D in
# its one row, each with a dummy at both ends and no dummy rows
[[case]]
name = "ends_rows_clean"
design = "ends_rows.toml"

[[case]]
name = "ends_rows_top_end_dummy_deleted"
design = "ends_rows.toml"
delete = [1, 5]
fails = "ends in an active gate"

[[case]]
name = "ends_mirror_clean"
design = "ends_mirror.toml"
spread_nm = 0

# One A unit of two moved 2 nm puts the A centroid 1 nm off
[[case]]
name = "ends_mirror_one_dbu_apart"
design = "ends_mirror.toml"
move = {unit = [0, 3], by = [2, 0]}
spread_nm = 1

[[case]]
name = "ends_mirror_a_past_one_dbu"
design = "ends_mirror.toml"
move = {unit = [0, 3], by = [3, 0]}
spread_nm = 1.5
fails = "centroid: devices A and B have centroids 1.5 nm apart"

# 5 nm over four B units is 1.25 nm
[[case]]
name = "ends_mirror_b_past_one_dbu"
design = "ends_mirror.toml"
move = {unit = [0, 6], by = [-5, 0]}
spread_nm = 1.25
fails = "centroid: devices A and B have centroids 1.2 nm apart"

# The ring's bottom side runs right under the only row of units
[[case]]
name = "ends_mirror_ntap_ring_gap"
design = "ends_mirror.toml"
cut_ring = 5
fails = "guard ring: 8 of 8 sg13_lv_pmos gates lie inside no closed ntap ring in their n-well"
