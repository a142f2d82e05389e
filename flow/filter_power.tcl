# The cells of the pd_req filter are dont_touch, which also keeps global_connect
# from tying their supply pins, so we lift it for the connection alone.
set chain [get_cells -hierarchical *chain*]
if {[llength $chain] == 0} {
  error "no cell of the pd_req filter"
}
unset_dont_touch $chain
global_connect
set_dont_touch $chain
