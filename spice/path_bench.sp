* UFTEX timed path {{path}}: {{family}} cells, {{library}}
* ============================================================================
*  path_bench.sp  Mapped netlist with its cells, inputs and output loads
* ============================================================================
.lib "{{models}}" {{corner}}
{{options}}
{{includes}}

* ----------------------------------------------------------------------------
*  Supply, inputs and loads
* ----------------------------------------------------------------------------
Vvpwr vpwr 0 {{supply}}
{{sources}}
{{loads}}

* ----------------------------------------------------------------------------
*  Instances
* ----------------------------------------------------------------------------
{{instances}}
.end
