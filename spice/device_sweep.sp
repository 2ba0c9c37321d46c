* UFTEX device sweeps: {{model}} at the {{corner}} corner
* ============================================================================
*  device_sweep.sp  One device with a source on every terminal
* ============================================================================
.lib "{{models}}" {{corner}}
{{options}}
Vdrain  drain  0 0
Vgate   gate   0 0 ac {{ac}}
Vsource source 0 0
Vbulk   bulk   0 0
XDUT drain gate source bulk {{model}} w={{w}} l={{l}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}
.end
