* esd_pad SPICE view, written by python3 -m novwind.views.spice from designs/esd_pad.toml; do not edit
.subckt esd_pad PAD VDD VSS
* pad diodes
XDVDD1 VDD PAD VSS diodevdd_2kv
XDVDD2 VDD PAD VSS diodevdd_2kv
XDVDD3 VDD PAD VSS diodevdd_2kv
XDVDD4 VDD PAD VSS diodevdd_2kv
XDVSS1 VDD PAD VSS diodevss_2kv
XDVSS2 VDD PAD VSS diodevss_2kv
* timer
XRT1 VDD timer_r1 VSS rppd w=0.5u l=192.3u
XRT2 timer_r1 timer_r2 VSS rppd w=0.5u l=192.3u
XRT3 timer_r2 timer_r3 VSS rppd w=0.5u l=192.3u
XRT4 timer_r3 timer_r4 VSS rppd w=0.5u l=192.3u
XRT5 timer_r4 timer_r5 VSS rppd w=0.5u l=192.3u
XRT6 timer_r5 timer_r6 VSS rppd w=0.5u l=192.3u
XRT7 timer_r6 timer_r7 VSS rppd w=0.5u l=192.3u
XRT8 timer_r7 timer_r8 VSS rppd w=0.5u l=192.3u
XRT9 timer_r8 timer_r9 VSS rppd w=0.5u l=192.3u
XRT10 timer_r9 timer VSS rppd w=0.5u l=192.3u
XCT timer VSS cap_cmim w=30u l=30u
* inverter chain
XMN1 stage1 timer VSS VSS sg13_hv_nmos w=60u l=0.6u ng=6
XMP1 stage1 timer VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMN2 stage2 stage1 VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4
XMP2 stage2 stage1 VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8
XMN3 gate stage2 VSS VSS sg13_hv_nmos w=200u l=0.6u ng=20
XMP3 gate stage2 VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40
* clamp gate pull-down
XRG gate VSS VSS rppd w=0.5u l=38.5u
* rail clamp
XMC1 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC2 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC3 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC4 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC5 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC6 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC7 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC8 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC9 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC10 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC11 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMC12 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
.ends esd_pad
