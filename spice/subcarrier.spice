* LOGIC CELLS
.subckt sc_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum logic
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2x for equal edges
XW1 Y VSS cparasitic c=1f
.ends sc_inv

.subckt sc_invx A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; drives a switch bank
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2     ; 2x for equal edges
XW1 Y VSS cparasitic c=3f
.ends sc_invx

.subckt sc_invw A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1     ; weak keeper, loses to any gate
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1     ; weak keeper, loses to any gate
.ends sc_invw

.subckt sc_invd A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1      ; long, slow delay stage
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1      ; long, slow delay stage
.ends sc_invd

.subckt sc_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMPA M A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  ; 4x for the series stack
XMPB Y B M VDD sg13_lv_pmos w=1.2u l=0.13u ng=1    ; 4x for the series stack
XW1 Y VSS cparasitic c=1f
XW2 M VSS cparasitic c=0.5f
.ends sc_nor2

.subckt sc_nand2 A B Y VDD VSS
XMNA Y A M1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; 2x for the series stack
XMNB M1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 2x for the series stack
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  ; one pull-up on, as sc_inv
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  ; one pull-up on, as sc_inv
XW1 Y VSS cparasitic c=1f
XW2 M1 VSS cparasitic c=0.3f
.ends sc_nand2

* Transmission gate, on when GN is high and GP is low
.subckt sc_tg A B GN GP VDD VSS
XMN A GN B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; small, low charge injection
XMP A GP B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    ; small, low charge injection
.ends sc_tg

* Wide transmission gate for the comparator plates. At ss_cold a minimum gate
* is nearly off at mid-rail, and the INT plate then lags the ramp by 20 mV.
.subckt sc_tgw A B GN GP VDD VSS
XMN A GN B VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    ; conducts at mid-rail, 1.08 V
XMP A GP B VDD sg13_lv_pmos w=1.5u l=0.13u ng=1    ; conducts at mid-rail, 1.08 V
.ends sc_tgw

* ENABLE SEQUENCING
* ENB and EN2 follow the pin and start the reference. Each release below is a
* copy of the reference current charging a capacitor, so it waits for the
* reference and scales with the bias of the blocks it releases. PK opens the
* park switches 40 to 70 ns after EN rises and the triangle starts. AZ ends
* the auto-zero 35 to 90 ns later, with the plates on VTUNE, and RST frees the
* state 5 to 20 ns after that, inside the first quarter period at 2 MHz
* (125 ns). All return at once when EN falls.
.subckt sc_seq VDD VSS EN VP ENB EN2 AZ PK RUNP RST
XI1 EN ENB VDD VSS sc_invx
XI2 ENB EN2 VDD VSS sc_invx

* park release
XMQP K5 VP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2  ; 2 fingers of the string mirror, 0.45 uA at tt
XMQN K5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCK5 K5 VSS cap_cmim w=2.58u l=2.58u               ; 10 fF
XI5 K5 PK VDD VSS sc_invx
XI6 PK RUNP VDD VSS sc_invx

* auto-zero release
XMKP K3 VP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2  ; as XMQP
XMKN K3 PK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCK3 K3 VSS cap_cmim w=4.9u l=4.9u                 ; 36 fF, sets the auto-zero time
XI4 K3 AZ1 VDD VSS sc_inv
XI7 AZ1 AZ2 VDD VSS sc_inv
XI8 AZ2 AZ VDD VSS sc_invx                           ; sharp edge, so both gates split their injection alike

* state release
XMDP DL VP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2  ; as XMQP
XMDN DL AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCDL DL VSS cap_cmim w=1.65u l=1.65u               ; 4 fF
XI9 DL RST VDD VSS sc_inv

XW1 DL VSS cparasitic c=1f
XW2 ENB VSS cparasitic c=5f
XW3 EN2 VSS cparasitic c=5f
XW4 K3 VSS cparasitic c=1f
XW5 AZ VSS cparasitic c=2f
XW8 AZ1 VSS cparasitic c=0.5f
XW6 PK VSS cparasitic c=5f
XW7 RUNP VSS cparasitic c=5f
XW9 K5 VSS cparasitic c=1f
.ends sc_seq

* PTAT REFERENCE
* Weak-inversion beta multiplier, I = n VT ln(8) / R1, about 1 uA at tt.
* TRIM0 shorts R1B and raises the current 1.19 times.
.subckt sc_ref VDD VSS EN2 ENB TRIM0 VP VN
XMP1 VN VP VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=5  ; 5 units of the string mirror
XMP2 VP VP VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=5  ; 5 units of the string mirror
XMN1 VN VN S1 VSS sg13_lv_nmos w=2u l=0.25u ng=1    ; unit, weak inversion at 1 uA
XMN2 VP VN SR VSS sg13_lv_nmos w=16u l=0.25u ng=8   ; K = 8 units
XR1A SR SM VSS rppd w=0.5u l=124.8u b=0             ; R1 with R1B, 77 kohm
XR1B SM S2 VSS rppd w=0.5u l=23.9u b=0              ; trim0 step
XMT0 SM TRIM0 S2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; low Ron against R1
XMF1 S1 EN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; footers, equal on both sides
XMF2 S2 EN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; footers, equal on both sides

* park pulls
XMPU VP EN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pull only
XMND VN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pull only

* start-up
XMS1 VP SX VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1   ; weak, avoids a current overshoot
XMSP SX ENB VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1 ; 0.1 uA pull-up, keeps a DC start
XMSN SX VN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1   ; overrides the pull-up once VN is up
XMSR SX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pull only
XCS SX EN2 cap_cmim w=2.58u l=2.58u                 ; 10 fF, kicks SX up on enable
XW1 VP VSS cparasitic c=5f
XW2 VN VSS cparasitic c=3f
XW3 SR VSS cparasitic c=2f
XW4 SX VSS cparasitic c=1f
.ends sc_ref

* THRESHOLD STRING
* Centre on VTUNE, PMOS source into VHI, NMOS sink out of VLO, both from
* 5-unit copies of the reference. TRIM0 raises the reference 1.18 times,
* TRIM1 adds 2 units to each end (1.39x) and TRIM2 opens the shorts across
* RUB and RDB (1.92x), so every code step is 15 to 19% at every corner. The
* string stays off until the park switches open, so its start-up current never
* reaches the VTUNE pin while TRI and VCTRL are being tied to it.
.subckt sc_string VDD VSS VP PK RUNP VTUNE VHI VLO TRIM1 TRIM1B TRIM2 TRIM2B scale=1
XPT VHI VP PS VDD sg13_lv_pmos w=1.5u l=0.5u ng=5   ; top source, 5 units
XPTX VHI PX PS VDD sg13_lv_pmos w=0.6u l=0.5u ng=2 ; trim1, 2 units
XPS PS PK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1    ; Ron well under the source's
XPC ND VP VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=5   ; feeds the sink diode
XND ND ND VSS VSS sg13_lv_nmos w=2.5u l=2u ng=5     ; 5 units, long L for output resistance
XNB VLO ND NS VSS sg13_lv_nmos w=2.5u l=2u ng=5     ; bottom sink, 5 units
XNBX VLO NX NS VSS sg13_lv_nmos w=1u l=2u ng=2     ; trim1, 2 units
XNS NS RUNP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; Ron well under the sink's

* trim1 gate switches
XTP PX VP TRIM1 TRIM1B VDD VSS sc_tg
XPXU PX TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pull only
XTN NX ND TRIM1 TRIM1B VDD VSS sc_tg
XNXD NX TRIM1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pull only

* string, trim2 segments next to the centre so both shorts sit at VTUNE
* The scale parameter (window at the top level) sets the whole trim span, 43
* to 133 mV at tt. The code ratios depend only on the proportions of the four
* lengths.
XRUA VHI HB VSS rppd w=0.5u l={72.2e-6*scale} b=0     ; 19 kohm at scale 0.5
XRUB HB VTUNE VSS rppd w=0.5u l={67.8e-6*scale} b=0   ; trim2 step
XRDB VTUNE LB VSS rppd w=0.5u l={67.8e-6*scale} b=0   ; trim2 step
XRDA LB VLO VSS rppd w=0.5u l={72.2e-6*scale} b=0     ; 19 kohm at scale 0.5
XSUN HB TRIM2B VTUNE VSS sg13_lv_nmos w=48u l=0.13u ng=12 ; trim2 ratio within 2% over the corners
XSUP HB TRIM2 VTUNE VDD sg13_lv_pmos w=48u l=0.13u ng=12 ; trim2 ratio within 2% over the corners
XSDN LB TRIM2B VTUNE VSS sg13_lv_nmos w=48u l=0.13u ng=12 ; as XSUN
XSDP LB TRIM2 VTUNE VDD sg13_lv_pmos w=48u l=0.13u ng=12 ; as XSUP
XW1 VHI VSS cparasitic c=3f
XW2 VLO VSS cparasitic c=3f
XW3 ND VSS cparasitic c=2f
XW4 HB VSS cparasitic c=2f
XW5 LB VSS cparasitic c=2f
.ends sc_string

* CHARGE PUMP
* DATA sets the current through RD. RD scales against the string, so a DATA
* level gives the same rate at any window. The up and down copies are cascoded,
* because a plain sg13_lv mirror changes by 30% over the INT range even at
* L = 3u. Both are steered to INT or to the opposite rail and never turn off.
.subckt sc_pump VDD VSS EN2 ENB VP VN DATA QQ QB INT scale=1
XMD DN DATA SD VSS sg13_lv_nmos w=2u l=1u ng=1      ; DATA gate input
XRD SD SF VSS rppd w=0.5u l={972e-6/scale} b=0       ; 1 Mohm at scale 0.5
XMDF SF EN2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; footer, Ron well under RD

* PMOS mirror, diode taken above its cascode
XPD PDS DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1    ; half size, the input branch runs at I/2
XPDC DN VCP PDS VDD sg13_lv_pmos w=2u l=0.5u ng=1   ; cascode, same size
XPDK DN DN VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1    ; clamp while the cascode bias starts
XPU PUS DN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2    ; up source, small gate load for fast DATA steps
XPUC PU VCP PUS VDD sg13_lv_pmos w=4u l=0.5u ng=2   ; cascode, same size
XPC PCS DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1    ; copy into the NMOS mirror, I/2
XPCC NC VCP PCS VDD sg13_lv_pmos w=2u l=0.5u ng=1   ; cascode, same size

* NMOS mirror
XNC NCS NC VSS VSS sg13_lv_nmos w=1u l=1u ng=1      ; I/2 diode
XNCC NC VCN NCS VSS sg13_lv_nmos w=1u l=0.5u ng=1   ; cascode
XND NDS NC VSS VSS sg13_lv_nmos w=2u l=1u ng=2      ; down sink, 2 fingers of XNC
XNDC PD VCN NDS VSS sg13_lv_nmos w=2u l=0.5u ng=2   ; cascode, same fingers

* cascode bias, one diode plus 0.16 V from the reference current
XBP1 VCN VP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2 ; 0.4 uA
XRBN VCN BN VSS rhigh w=0.5u l=133u b=0             ; 400 kohm
XBN1 BN BN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1    ; same density as the NMOS cascodes
XBN2 VCP VN VSS VSS sg13_lv_nmos w=0.8u l=0.25u ng=1 ; 0.4 uA
XRBP BP VCP VSS rhigh w=0.5u l=133u b=0             ; 400 kohm
XBP2 BP BP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2    ; same density as the PMOS cascodes

* steering
XSU1 INT QQ PU VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; small, little charge sharing
XSU2 VSS QB PU VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; small, little charge sharing
XSD1 INT QQ PD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, little charge sharing
XSD2 VDD QB PD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, little charge sharing

* park pulls
XMPU DN EN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pull only
XMND NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pull only
XW1 DN VSS cparasitic c=3f
XW2 NC VSS cparasitic c=2f
XW3 PU VSS cparasitic c=1f
XW4 PD VSS cparasitic c=1f
XW5 SD VSS cparasitic c=2f
XW6 VCN VSS cparasitic c=2f
XW7 VCP VSS cparasitic c=2f
XW8 BN VSS cparasitic c=1f
XW9 BP VSS cparasitic c=1f
.ends sc_pump

* COMPARATOR
* Each input gate sums four 25 fF plates. Charging (QQ low) it fires when
* INT > VTUNE + (VHI - VLO)/2, discharging when INT < VTUNE - (VHI - VLO)/2.
* Both sides swap with the state, so the comparator offset and any mismatch
* between the string currents cancel in the running mean, and INT always
* joins a plate that already sits near its own voltage. Every plate sits on
* VTUNE through the auto-zero, so the triangle may already run. The plates
* leave VTUNE only after the gates have been let go (AZD).
.subckt sc_comp VDD VSS EN2 AZ RST QQ QB VN INT VHI VLO VTUNE P
* plate select
XNU QQ AZD CU VDD VSS sc_nor2
XNDN QB AZD CD VDD VSS sc_nor2
XICU CU CUB VDD VSS sc_inv
XICD CD CDB VDD VSS sc_inv

* A side
XTA0U PA0 INT CU CUB VDD VSS sc_tgw
XTA0D PA0 VLO CD CDB VDD VSS sc_tgw
XTA0Z PA0 VTUNE AZD AZH VDD VSS sc_tgw
XTA3U PA3 VHI CU CUB VDD VSS sc_tgw
XTA3D PA3 VTUNE CD CDB VDD VSS sc_tgw
XTA3Z PA3 VTUNE AZD AZH VDD VSS sc_tgw
XTA4U PA4 VLO CU CUB VDD VSS sc_tgw
XTA4D PA4 VTUNE CD CDB VDD VSS sc_tgw
XTA4Z PA4 VTUNE AZD AZH VDD VSS sc_tgw
XCA1 PA0 GA cap_cmim w=4.08u l=4.08u                ; unit plate, 25 fF
XCA2 PA0 GA cap_cmim w=4.08u l=4.08u                ; unit plate
XCA3 PA3 GA cap_cmim w=4.08u l=4.08u                ; unit plate
XCA4 PA4 GA cap_cmim w=4.08u l=4.08u                ; unit plate

* B side
XTB0U PB0 VHI CU CUB VDD VSS sc_tgw
XTB0D PB0 INT CD CDB VDD VSS sc_tgw
XTB0Z PB0 VTUNE AZD AZH VDD VSS sc_tgw
XTB3U PB3 VTUNE CU CUB VDD VSS sc_tgw
XTB3D PB3 VHI CD CDB VDD VSS sc_tgw
XTB3Z PB3 VTUNE AZD AZH VDD VSS sc_tgw
XTB4U PB4 VTUNE CU CUB VDD VSS sc_tgw
XTB4D PB4 VLO CD CDB VDD VSS sc_tgw
XTB4Z PB4 VTUNE AZD AZH VDD VSS sc_tgw
XCB1 PB0 GB cap_cmim w=4.08u l=4.08u                ; unit plate
XCB2 PB0 GB cap_cmim w=4.08u l=4.08u                ; unit plate
XCB3 PB3 GB cap_cmim w=4.08u l=4.08u                ; unit plate
XCB4 PB4 GB cap_cmim w=4.08u l=4.08u                ; unit plate

* auto-zero
* While AZ is high, GA is tied to the drain of its own input device and GB to
* the single-ended output O3, which closes one loop through all three stages,
* so the plates store their whole offset. Each gate reaches its node through
* two switches in series. The pair at the gates opens first, while the far
* ends are still driven, so both gates take nearly the same charge injection.
* The middle nodes are then held at D1N and D1P, so every open switch sits
* between nodes near 0.4 V with its gate at VSS, which keeps the leakage at
* ff_hot orders below that of a switch to VSS. The switches are 1 um wide
* because 0.3 um ones left GA still moving at the end of the auto-zero at
* ss_cold.
XIAZ AZ AZB VDD VSS sc_inv
XIAD AZB AZD VDD VSS sc_invd                         ; slow, the plates move after the gates are free
XIAH AZD AZH VDD VSS sc_inv
XRA GA AZ GMA VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRMA GMA AZD D1N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRHA GMA AZH D1N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRB GB AZ GM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRM GM AZD O3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRH GM AZH D1P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW14 GM VSS cparasitic c=0.5f
XW15 GMA VSS cparasitic c=0.5f

* own bias rail, so decisions do not kick the reference core
XBC1 VPC VN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1  ; about 2 uA, VPC close to VP
XBC2 VPC VPC VDD VDD sg13_lv_pmos w=3u l=0.5u ng=10 ; twice the core diode
XBCU VPC EN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; park pull, the tails would leak

* preamplifier, two diode-loaded stages
* The input gates leak into GA and GB together. Over a long burst at ff_hot
* that lifts both by about 15 uV/us, and the window follows at about 0.8 mV
* of triangle per mV of that common shift, so the input pair is kept small.
XMT1 C1 VPC VDD VDD sg13_lv_pmos w=10u l=0.25u ng=4  ; 7 uA tail
XA1 D1N GA C1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; small gate, its leakage lifts GA and GB
XB1 D1P GB C1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; small gate, its leakage lifts GA and GB
XLA1 D1N D1N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; diode load, low node capacitance
XLB1 D1P D1P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; diode load, low node capacitance
XXA1 D1N D1P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; cross-coupled at 0.6, gain 2.5
XXB1 D1P D1N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; cross-coupled at 0.6, gain 2.5
XMT2 C2 VPC VDD VDD sg13_lv_pmos w=10u l=0.25u ng=4  ; 7 uA tail
XA2 D2N D1P C2 VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; as stage 1
XB2 D2P D1N C2 VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; as stage 1
XLA2 D2N D2N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as stage 1
XLB2 D2P D2P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as stage 1
XXA2 D2N D2P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as stage 1
XXB2 D2P D2N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as stage 1

* single-ended stage and output
XMT3 C3 VPC VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4  ; 5 uA tail
XA3 D3 D2P C3 VDD sg13_lv_pmos w=2u l=0.13u ng=2    ; as stage 1
XB3 O3 D2N C3 VDD sg13_lv_pmos w=2u l=0.13u ng=2    ; as stage 1
XLA3 D3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; mirror load
XLB3 O3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; mirror load
XM4 O4 O3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; same density as XLB3, trips at balance
XM4L O4 VPC VDD VDD sg13_lv_pmos w=6u l=0.25u ng=3  ; 3/4 of XMT3, balances XM4
XI4 O4 S VDD VSS sc_inv
XI5 S SB VDD VSS sc_inv
XNO SB RST P VDD VSS sc_nor2

XW1 GA VSS cparasitic c=1f
XW2 GB VSS cparasitic c=1f
XW3 PA0 VSS cparasitic c=1f
XW4 PB0 VSS cparasitic c=1f
XW5 D1N VSS cparasitic c=1f
XW6 D1P VSS cparasitic c=1f
XW7 D2N VSS cparasitic c=1f
XW8 D2P VSS cparasitic c=1f
XW9 O3 VSS cparasitic c=1f
XW10 O4 VSS cparasitic c=1f
XW11 VPC VSS cparasitic c=2f
XW12 S VSS cparasitic c=3f
XW13 SB VSS cparasitic c=3f
.ends sc_comp

* STATE
* Master-slave toggle on two non-overlapping phases, PM (master open) and PS
* (slave open), about 1 ns apart. Each latch is a transmission gate into a node
* held by a weak keeper, and the keeper always loses, so no clocked devices
* fight. The gap is kept well above the 0.3 ns time step of the benches, so
* the order of the phases holds in simulation as on silicon. RST holds QQ low
* (charging).
.subckt sc_tff VDD VSS P RST QQ QB
* phases
XID1 P PD1 VDD VSS sc_invd
XCD1 PD1 VSS cap_cmim w=3.65u l=3.65u                ; 20 fF, sets the 1 ns gap
XID2 PD1 PD VDD VSS sc_inv
XNS P PD PSN VDD VSS sc_nand2
XIS PSN PS VDD VSS sc_inv
XNM P PD PM VDD VSS sc_nor2
XIM PM PMN VDD VSS sc_inv

* master, takes Q while PM is high
XTM XM Q PM PMN VDD VSS sc_tg
XIM1 XM MB VDD VSS sc_inv
XKM MB XM VDD VSS sc_invw
XIM2 MB M2 VDD VSS sc_inv

* slave, takes the master while PS is high
XTS XS M2 PS PSN VDD VSS sc_tg
XNQ XS RST Q VDD VSS sc_nor2
XKS Q XS VDD VSS sc_invw

XIB1 Q QB VDD VSS sc_invx
XIB2 QB QQ VDD VSS sc_invx
XW1 XM VSS cparasitic c=1f
XW2 XS VSS cparasitic c=1f
XW3 PS VSS cparasitic c=1f
XW4 PM VSS cparasitic c=1f
XW5 Q VSS cparasitic c=1f
XW6 MB VSS cparasitic c=0.5f
XW7 M2 VSS cparasitic c=0.5f
.ends sc_tff

* TOP
.subckt subcarrier VDD VSS EN DATA TRIM2 TRIM1 TRIM0 VTUNE VCTRL
.param window=0.68                                   ; trim span, 58 to 178 mV at tt, code 3 or 4 at 5.5 GHz/V
XSEQ VDD VSS EN VP ENB EN2 AZ PK RUNP RST sc_seq
XIT1 TRIM1 TRIM1B VDD VSS sc_inv
XIT2 TRIM2 TRIM2B VDD VSS sc_inv

XREF VDD VSS EN2 ENB TRIM0 VP VN sc_ref
XSTR VDD VSS VP PK RUNP VTUNE VHI VLO TRIM1 TRIM1B TRIM2 TRIM2B sc_string scale={window}
XPMP VDD VSS EN2 ENB VP VN DATA QQ QB INT sc_pump scale={window}
XCMP VDD VSS EN2 AZ RST QQ QB VN INT VHI VLO VTUNE P sc_comp
XTFF VDD VSS P RST QQ QB sc_tff

* The pump drives C_int through RZ, and the comparator watches the pump side.
* The step of I times RZ at every turn cancels the part of the comparator's
* delay that grows with the ramp time (6 ns at ff_hot to 15 ns at ss_cold),
* while Cc takes the clean triangle from C_int.
XCI TRI VSS cap_cmim w=25.8u l=25.8u                ; C_int, 1 pF
XRZ INT TRI VSS rppd w=0.5u l=16u b=0               ; 8.4 kohm, RZ times C_int near the delay
XCC VCTRL TRI cap_cmim w=57.7u l=57.7u              ; Cc, 5 pF, top plate on VCTRL
XRB VCTRL VTUNE VSS rhigh w=0.5u l=761u b=0         ; Rb, 2.25 Mohm, 14 kHz with Cc

* park switches
* Cc empties through XPV and XPI in series, so both are wide enough to settle
* VCTRL within 3 mV in the 200 ns off-time where the gates are weakest.
XPIN TRI PK VTUNE VSS sg13_lv_nmos w=16u l=0.13u ng=4   ; 3 kohm at mid-rail, 1.08 V, -20 C
XPIP TRI RUNP VTUNE VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; 3 kohm at mid-rail, 1.08 V, -20 C
XPVN VCTRL PK VTUNE VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; as XPIN
XPVP VCTRL RUNP VTUNE VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; as XPIP
XPXN INT PK VTUNE VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; holds INT at VTUNE through the auto-zero
XPXP INT RUNP VTUNE VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; holds INT at VTUNE through the auto-zero
XPHN VHI PK VTUNE VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; holds the plates through the auto-zero
XPHP VHI RUNP VTUNE VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the plates through the auto-zero
XPLN VLO PK VTUNE VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; holds the plates through the auto-zero
XPLP VLO RUNP VTUNE VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the plates through the auto-zero

XW1 INT VSS cparasitic c=3f
XW2 TRI VSS cparasitic c=5f
XW3 VCTRL VSS cparasitic c=3f
XW4 VTUNE VSS cparasitic c=5f
XW5 DATA VSS cparasitic c=5f
XW6 EN VSS cparasitic c=3f
XW7 QQ VSS cparasitic c=5f
XW8 QB VSS cparasitic c=5f
XW9 P VSS cparasitic c=2f
.ends subcarrier
