coolpump model bench, LDO at DC with the pump's input current

* The pump's input current at 200 uA is drawn from VIN by a sink. The
* script sets it from the pump run.
.param pump_input=1.7m

vdd vdd 0 {vdd}
* EN high and TEST low at the shifter outputs, following VDD
renv env vdd 50
venvb envb 0 0
rtestv testv 0 50
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg

vref vref 0 1.2
vref_ldo vref_ldo 0 1.1
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
cw_vin vin 0 150f
ipump vin 0 {pump_input}

* HOLD FOR THE CURRENT LIMIT
* Open until the last run, which holds VIN at half its regulating level
* through 1 ohm, as early in a start-up, and reads the current in it.
vhold hold 0 1.15
rhold vin hold 1e12

* A DC sweep here falls back on gmin stepping at almost every point and
* costs ten times as much, so each point is an operating point of its own.
* Points go to a file, because notes on stderr can split a line of the log.
.control
let corner_supply = @vdd[dc]

* REFERENCE TO VIN, both gates of the reference pair taking part
foreach level 0.9 0.95 1.0 1.05 1.075 1.1 1.125 1.15 1.175 1.2 1.225 1.25 1.275 1.3 1.35 1.4 1.5
  alter vref_ldo dc=$level
  op
  let output = v(vin)
  echo "transfer $level $&output" >> ldo_points.txt
end

* DROPOUT, the reference at VREF and VDD falling
alter vref_ldo dc=1.6
foreach supply 3.6 3.0 2.8 2.7 2.65 2.6 2.575 2.55 2.525 2.5 2.475 2.45 2.425 2.4 2.35 2.3
  alter vdd dc=$supply
  op
  let output = v(vin)
  echo "dropout $supply $&output" >> ldo_points.txt
end

* CURRENT LIMIT
alter vdd dc=$&corner_supply
alter ipump dc=0
alter rhold 1
op
let limit = v(vin) - v(hold)
echo "limit $&limit" >> ldo_points.txt
.endc
.end
