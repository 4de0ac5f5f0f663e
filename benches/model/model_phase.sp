model: the Verilog-A channel, one cathodic phase into a load of @RLOAD@ Ohm and @CLOAD@ F, DECAY @DECAY@
.include @HEADER@
.option @OPTIONS@

VDDH vddh 0 {vddh}

* the cathodic phase, 10 ns edges behind 1 kOhm, as the sequencer's steering would give it
VPH ph_s 0 pwl(0 0 @START@ 0 @START_EDGE@ {vdd} @STOP@ {vdd} @STOP_EDGE@ 0)
RPH ph_s phase 1k
CPH phase 0 10f

* the anodic control stays low, so E1 (on VSS) gets no current
NCH vddh 0 e2 phase 0 0 kulora_channel
.model kulora_channel kulora_channel i0=@I0@ cstore=@CSTORE@ vov=@VOV@ vova=@VOV@ ileak=@ILEAK@
+ decay=@DECAY@ decaya=@DECAY@ ratio=@RATIO@ vsat=@VSAT@ lambda=@LAMBDA@ vref=@VREF@ vlogic={vdd}

* LOAD: access resistance and double layer; E1 on VSS as through the closed sink
RLOAD e2 nl @RLOAD@
VLOAD nl nc 0
CLOAD nc 0 @CLOAD@

.save v(e2) i(vload) v(phase)
.control
set wr_singlescale
set wr_vecnames
tran 50n @END@ 0 0.1u
wrdata @TABLE@ v(e2) i(vload) v(phase)
.endc
.end
