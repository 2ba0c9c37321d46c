* ============================================================================
*  char_cell.sp  One cell with its supply, inputs and load
* ============================================================================
* ----------------------------------------------------------------------------
*  {{cell}}
* ----------------------------------------------------------------------------
.include "{{netlist}}"
V{{tag}}_vdd {{tag}}_vpwr 0 {{supply}}
X{{tag}} {{ports}} {{cell}}
{{sources}}
C{{tag}}_load {{tag}}_{{output}} 0 {{load}}
