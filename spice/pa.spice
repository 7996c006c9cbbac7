.subckt pa_stage VDD VSS EN IN RFOUT COPY SENSE

* ENABLE INVERTER
XMPI enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; three small gates, no speed needed
XMNI enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* CONSTANT-GM REFERENCE
XMP3 vp vp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1            ; long L for mirror accuracy
XMP4 vn vp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1            ; 1:1 with XMP3
XMN1 vn vn VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMN2 vp vn vs VSS sg13_lv_nmos w=10u l=0.13u ng=4           ; K = 4
XRS vs VSS VSS rppd w=1u l=23u b=0                          ; 6 kohm, 11 uA a branch at tt
XCVN vn VSS cap_cmim w=10u l=10u                            ; 150 fF, so leakage alone does not start the reference at tt and ss

* START-UP
XMS1 vp su vn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; injects from VP into VN
XMS2 su enb VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1          ; weak pull-up, about 1 uA
XMS3 su vn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; outruns XMS2 once VN is up
XMS4 su enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; holds XMS1 off in power-down

* POWER-DOWN
XMD1 vp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1         ; mirror gates to VDD
XMD2 gate enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; CS gate and BIAS through XRB

* GATE BIAS AND INPUT COUPLING
XRB bias gate VSS rhigh w=0.5u l=1.7u b=0                   ; 5.8 kohm, keeps the gate pole near 100 MHz
XCIN IN gate cap_cmim w=12u l=12u                           ; 216 fF, passes 91% of the swing

* COMMON-SOURCE STAGE
XMN drain gate VSS VSS sg13_lv_nmos w=9u l=0.13u ng=5       ; narrower runs BIAS into the rail at ss_cold without drive
XMP drain pg VDD VDD sg13_lv_pmos w=30u l=0.13u ng=12       ; wide for a low VSG, wider adds only cap
XRG pg drain VSS rppd w=0.5u l=9.7u b=0                     ; 5 kohm, sets the inductance
XCOUT drain RFOUT cap_cmim w=30u l=30u                      ; 1.35 pF, 36 ohm at 3.25 GHz

* CURRENT LOOP
* The stage runs in large signal, where its output follows its mean current and not its
* small-signal gm. XMPCA..D copy the load's current, and XMC moves BIAS until the copy holds VN on
* XRT. The copy leaves on COPY and returns on SENSE, so that a bench can open the loop there.
XMP5 bias vp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1          ; 1:1 with XMP3
XMPCA COPY pg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; four, 1:7.5 with XMP, same L to track it
XMPCB COPY pg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPCC COPY pg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPCD COPY pg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRT COPY VSS VSS rppd w=0.5u l=11.7u b=0                    ; 6 kohm, 0.6 mA in the stage
XMC bias SENSE VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1     ; matches XMN1, so it trips with COPY at VN
XCB bias VSS cap_cmim w=21u l=21u                           ; 0.66 pF, dominant pole of the loop, 60 degrees or more

* WIRE LOADS
XW1 drain VSS cparasitic c=8f
XW2 gate VSS cparasitic c=3f
XW3 pg VSS cparasitic c=2f
XW4 vn VSS cparasitic c=3f
XW5 vp VSS cparasitic c=2f
XW6 vs VSS cparasitic c=1f
XW7 su VSS cparasitic c=1f
XW8 enb VSS cparasitic c=2f
XW9 bias VSS cparasitic c=3f
XW10 COPY VSS cparasitic c=2f

.ends pa_stage

.subckt pa VDD VSS EN IN RFOUT
Xstage VDD VSS EN IN RFOUT copy copy pa_stage
.ends pa
