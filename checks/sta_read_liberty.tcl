# OpenSTA reads both Otadia Liberty files (paths in OTADIA_LIBS, space
# separated) and reports one cell of each; the caller fails on any warning.
foreach lib $env(OTADIA_LIBS) {
  read_liberty $lib
  puts "read $lib"
}
foreach l [get_libs *] {
  report_lib_cell [get_name $l]/INV_X1
}
