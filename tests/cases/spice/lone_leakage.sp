* one state of a cell on its own: the power from the supply, read back through VSS, from each input held high,
* and the supply's power that leaves through the inputs held low
.include "@MODELS@"
.include "@CELL@"
.temp 25
.option klu

* supplies
vvdd vdd 0 0.7
vvss vss 0 0

* held inputs
@INPUTS@

xdut @PORTS@ @NAME@

.control
op
let supply = 0.7 * (i(vvss) + @ALL@)
print supply
let pins = @PINS@
print pins
let low = 0.7 * (@LOW@)
print low
.endc
.end
