doctia range change driven by the range control logic, high to low range and back
.include ../circuits/doctia.spice

vdd vdd 0 {vdd}

* control inputs from a controller that keeps the WINDOW rule
* Reset is released at 0.2 us, and READY first rises 1,100 cycles later. Each
* window opens 0.2 us after READY is due and at least 2.2 us after the request
* changed, and holds one pulse 0.2 us in. Each request waits 4 us after the
* pulse before it, so that pulse's tail has nearly died away at the GL edge.
.param release=0.2u
.param twin1=11.4u treq1=15.7u twin2=17.9u treq2=22.2u twin3=24.4u
vrst rstsrc 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vreq reqsrc 0 pwl(0 0 {treq1} 0 {treq1+1n} {vdd} {treq2} {vdd} {treq2+1n} 0)
vwin winsrc 0 pwl(0 0 {twin1} 0 {twin1+1n} {vdd} {twin1+1u} {vdd} {twin1+1.001u} 0
+ {twin2} 0 {twin2+1n} {vdd} {twin2+1u} {vdd} {twin2+1.001u} 0
+ {twin3} 0 {twin3+1n} {vdd} {twin3+1u} {vdd} {twin3+1.001u} 0)
rrst rstsrc rst_n 50
rreq reqsrc range_req 50
rwin winsrc window 50
crst rst_n 0 10f
creq range_req 0 10f
cwin window 0 10f

* gain_ctrl in Icarus, with its 100 MHz clock made there too
* (benches/gain_ctrl_clock.sv): an analog clock would make each of its edges a
* breakpoint of the whole chain. GL reaches pretia through a kit buffer on
* transistors.
* The Verilog is compiled into the run folder before the transient. ngspice
* lowercases every line, paths and options too, takes $ for its own, and a ;
* ends the line, so it is taken from the nearest folder above the run folder
* that holds benches/gain_ctrl_clock.sv, up to eight levels. A failed compile
* ends the run with an error and exit status 1, since d_cosim would otherwise
* wait on a missing vvp.
* The input bridges switch at one threshold, so no input is ever x in Verilog.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["gain_ctrl.vvp"]
ain [rst_n range_req window] [drst_n drange_req dwindow] logic_in
actrl [drst_n drange_req dwindow] [dgl drange dready] gain_ctrl
aout [dgl drange dready] [glset range ready] logic_out
xgl gl glset vdd 0 sg13g2_buf_1

* ambient loop controls through kit buffers
.param hold=0 acq=0
vhold holdset 0 {hold*vdd}
xhold hold holdset vdd 0 sg13g2_buf_1
vacq acqset 0 {acq*vdd}
xacq acq acqset vdd 0 sg13g2_buf_1
cready ready 0 10f
crange range 0 10f

xdut in out gl hold acq settled vdd 0 doctia

* photodiode, 2 uA, 8 uA and 2 uA, each 0.2 us into its window; vpd is an
* ammeter, and the post line repeats the three pulse starts
.param first={twin1+0.2u} second={twin2+0.2u} third={twin3+0.2u}
ipd vdd pd dc 0 pwl(0 0 {first} 0 {first+4n} 2u {first+100n} 2u {first+104n} 0
+ {second} 0 {second+4n} 8u {second+100n} 8u {second+104n} 0
+ {third} 0 {third+4n} 2u {third+100n} 2u {third+104n} 0)
vpd pd in 0
cpd in vdd 2p
rpd in vdd 100meg

* steady photocurrent
.param ambient_current=0
iamb vdd in dc {ambient_current}

* comparator input and routing
cload out 0 100f

.control
shell sh -c "find benches/gain_ctrl_clock.sv ../benches/gain_ctrl_clock.sv ../../benches/gain_ctrl_clock.sv ../../../benches/gain_ctrl_clock.sv ../../../../benches/gain_ctrl_clock.sv ../../../../../benches/gain_ctrl_clock.sv ../../../../../../benches/gain_ctrl_clock.sv ../../../../../../../benches/gain_ctrl_clock.sv ../../../../../../../../benches/gain_ctrl_clock.sv -maxdepth 0 2>/dev/null | head -n 1 | xargs iverilog -g2012 -grelative-include -o gain_ctrl.vvp"
if $shellstatus ne 0
  echo Error: the range control logic does not compile
  quit 1
end

set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(gl) v(ready) i(vpd)

tran 50n 24.75u
wrdata range_change.dat v(out) v(gl) v(ready) i(vpd)
.endc
.end
