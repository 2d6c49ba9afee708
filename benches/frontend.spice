* Bench front end shared by the dsm_core decks: the sources, the core and its output load
.include $ROOT/benches/frontend_sources.spice

* the core and its output load
.include $ROOT/blocks/dsm_core.spice
xcore vinp vinn vrefp vrefn vcm iref clk narrow wider rst qa qb vdd 0 dsm_core
cload_qa qa 0 20f
cload_qb qb 0 20f

* values for the record file
vpar_period par_period 0 {period}
vpar_first par_first 0 {release + 1.25 * period}
vpar_dc par_dc 0 {dc_input}
