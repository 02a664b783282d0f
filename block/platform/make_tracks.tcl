source [file join $::env(PLATFORM_DIR) .. .. tech rules.tcl]

set pitch [rule track_pitch]
set offset [rule track_offset]
set column [rule site_width]
set column_offset [rule pin_x_offset]

make_tracks li1 -x_offset $column_offset -x_pitch $column -y_offset $offset -y_pitch $pitch
make_tracks met1 -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
make_tracks met2 -x_offset $column_offset -x_pitch $column -y_offset $column_offset -y_pitch $column
make_tracks met3 -x_offset [expr {2 * $offset}] -x_pitch [expr {2 * $pitch}] -y_offset [expr {2 * $offset}] -y_pitch [expr {2 * $pitch}]
make_tracks met4 -x_offset [expr {2 * $column_offset}] -x_pitch [expr {2 * $column}] -y_offset [expr {2 * $column_offset}] -y_pitch [expr {2 * $column}]
make_tracks met5 -x_offset [expr {10 * $offset}] -x_pitch [expr {10 * $pitch}] -y_offset [expr {10 * $offset}] -y_pitch [expr {10 * $pitch}]
