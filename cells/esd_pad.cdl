* esd_pad, written by cells/esd_pad_spice.py from designs/esd_pad.toml; do not edit
.subckt esd_pad PAD VDD VSS
* pad diodes
DDVDD1 VDD PAD VSS diodevdd_2kv
DDVDD2 VDD PAD VSS diodevdd_2kv
DDVDD3 VDD PAD VSS diodevdd_2kv
DDVDD4 VDD PAD VSS diodevdd_2kv
DDVSS1 VDD PAD VSS diodevss_2kv
DDVSS2 VDD PAD VSS diodevss_2kv
* timer
RRT1 VDD timer_r1 VSS rppd w=0.5u l=192.3u
RRT2 timer_r1 timer_r2 VSS rppd w=0.5u l=192.3u
RRT3 timer_r2 timer_r3 VSS rppd w=0.5u l=192.3u
RRT4 timer_r3 timer_r4 VSS rppd w=0.5u l=192.3u
RRT5 timer_r4 timer_r5 VSS rppd w=0.5u l=192.3u
RRT6 timer_r5 timer_r6 VSS rppd w=0.5u l=192.3u
RRT7 timer_r6 timer_r7 VSS rppd w=0.5u l=192.3u
RRT8 timer_r7 timer_r8 VSS rppd w=0.5u l=192.3u
RRT9 timer_r8 timer_r9 VSS rppd w=0.5u l=192.3u
RRT10 timer_r9 timer VSS rppd w=0.5u l=192.3u
CCT timer VSS cap_cmim w=30u l=30u
* inverter chain
MMN1 stage1 timer VSS VSS sg13_hv_nmos w=60u l=0.6u ng=6
MMP1 stage1 timer VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
MMN2 stage2 stage1 VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4
MMP2 stage2 stage1 VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8
MMN3 gate stage2 VSS VSS sg13_hv_nmos w=200u l=0.6u ng=20
MMP3 gate stage2 VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40
* clamp gate pull-down
RRG gate VSS VSS rppd w=0.5u l=38.5u
* rail clamp
MMC1 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC2 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC3 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC4 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC5 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC6 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC7 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC8 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC9 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC10 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC11 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
MMC12 VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
.ends esd_pad
