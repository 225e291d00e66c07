#!/usr/bin/env python3
"""Type out cells/sense_amp.sch and its symbol from the device lists below.

The sense amplifier has 84 devices in regular groups, so its schematic is written from these
lists; edit them here and run this script, not the schematic.
"""
import pathlib

from xschem_writer import build, symbol

CELLS = pathlib.Path(__file__).resolve().parent.parent
ports=[('dl','in'),('dlb','in'),('precharge_b','in'),('fire','in'),('latch','in'),('calibrate','in'),('trim[4:0]','in'),('q','out'),('q_b','out'),('vdd','inout'),('vss','inout')]
L13='0.13u'
pre=[('Mdl_pull','p','dl','precharge_b','vdd','vdd','0.3u',L13,1,'data lines back to vdd between accesses'),
     ('Mdlb_pull','p','dlb','precharge_b','vdd','vdd','0.3u',L13,1,''),
     ('Mdl_equal','p','dl','precharge_b','dlb','vdd','0.3u',L13,1,'equal inputs for calibration'),
     ('Md_pull','p','d','hold_b','vdd','vdd','0.3u',L13,1,'integration nodes held at vdd until fire, so a bitline falling before fire can not couple into them'),
     ('Md_b_pull','p','d_b','hold_b','vdd','vdd','0.3u',L13,1,''),
     ('Md_equal','p','d','hold_b','d_b','vdd','0.3u',L13,1,''),
     ('Mna_pull','p','na','hold_b','vdd','vdd','0.3u',L13,1,''),
     ('Mnb_pull','p','nb','hold_b','vdd','vdd','0.3u',L13,1,''),
     ('Msrc_pull','p','src','hold_b','vdd','vdd','0.3u',L13,1,'common source starts every fire from vdd, whatever the time since the last one'),
     ('Mhold_n1','n','hold_b','precharge','vss','vss','0.3u',L13,1,'NOR latch: fire sets hold_b, precharge clears it, so nothing re-precharges d between fire and latch'),
     ('Mhold_n2','n','hold_b','hold_set_b','vss','vss','0.3u',L13,1,''),
     ('Mhold_p1','p','hold_b','precharge','hold_mid','vdd','0.6u',L13,1,''),
     ('Mhold_p2','p','hold_mid','hold_set_b','vdd','vdd','0.6u',L13,1,''),
     ('Mset_n1','n','hold_set_b','fire','vss','vss','0.3u',L13,1,''),
     ('Mset_n2','n','hold_set_b','hold_b','vss','vss','0.3u',L13,1,''),
     ('Mset_p1','p','hold_set_b','fire','set_mid','vdd','0.6u',L13,1,''),
     ('Mset_p2','p','set_mid','hold_b','vdd','vdd','0.6u',L13,1,'')]
iso=[('Mpre_n','n','precharge','precharge_b','vss','vss','0.15u',L13,1,''),
     ('Mpre_p','p','precharge','precharge_b','vdd','vdd','0.3u',L13,1,''),
     ('Miso_n1','n','isolate_b','fire','vss','vss','0.3u',L13,1,'NOR: switches on while precharging or firing'),
     ('Miso_n2','n','isolate_b','precharge','vss','vss','0.3u',L13,1,''),
     ('Miso_p1','p','isolate_b','fire','iso_mid','vdd','1u',L13,1,''),
     ('Miso_p2','p','iso_mid','precharge','vdd','vdd','1u',L13,1,''),
     ('Miso_a','p','na','isolate_b','d','vdd','1u',L13,1,'PMOS passes the high drain level, no Vt lost'),
     ('Miso_b','p','nb','isolate_b','d_b','vdd','1u',L13,1,'')]
pair=[('Mtail','n','src','fire','vss','vss','0.5u',L13,1,'minimum length, so its charge in a fire tracks the chain that sets the pulse. The 1 um by 0.5 um tail pulled na and nb down to src before fire fell at ss_cold.'),
      ('Mpair_a','n','na','dl','src','vss','6u','0.25u',1,'1.5 um2: 4.5 mV sigma of the pair'),
      ('Mpair_b','n','nb','dlb','src','vss','6u','0.25u',1,'')]
legs_b=[(f'Mleg_b{k}','n','nb',f'gate_b{k}','src','vss',f'{0.15*2**k:.2f}u','0.8u',2**k,('one unit per finger; a code step is two units, 3.2 to 6.6 mV at tt without mismatch' if k==0 else '')) for k in range(5)]
legs_b+=[('Mleg_bdummy1','n','nb','vss','src','vss','0.15u','0.8u',1,'off units: both sides carry 33 units of drain'),
         ('Mleg_bdummy2','n','nb','vss','src','vss','0.15u','0.8u',1,'')]
legs_a=[(f'Mleg_a{k}','n','na',f'gate_a{k}','src','vss',f'{0.15*2**k:.2f}u','0.8u',2**k,('complement legs' if k==0 else '')) for k in range(5)]
legs_a+=[('Mleg_afixed','n','na','vdd','src','vss','0.15u','0.8u',1,'fixed unit: code 16 is balanced'),
         ('Mleg_acal','n','na','gate_cal','src','vss','0.15u','0.8u',1,'half step toward 1 while calibrating')]
drv=[]
for k in range(5):
    n=2**k; wn=max(0.15,0.15*n/2); wp=max(0.3,0.15*n)
    drv+=[(f'Mtrim_n{k}','n',f'trim_b{k}',f'trim[{k}]','vss','vss','0.15u',L13,1,'' ),
          (f'Mtrim_p{k}','p',f'trim_b{k}',f'trim[{k}]','vdd','vdd','0.3u',L13,1,''),
          (f'Mgate_bn{k}','n',f'gate_b{k}',f'trim_b{k}','vss','vss',f'{wn:.2f}u',L13,1,('drivers grow with the leg so its gate holds while src falls' if k==0 else '')),
          (f'Mgate_bp{k}','p',f'gate_b{k}',f'trim_b{k}','vdd','vdd',f'{wp:.2f}u',L13,1,''),
          (f'Mgate_an{k}','n',f'gate_a{k}',f'gate_b{k}','vss','vss',f'{wn:.2f}u',L13,1,''),
          (f'Mgate_ap{k}','p',f'gate_a{k}',f'gate_b{k}','vdd','vdd',f'{wp:.2f}u',L13,1,'')]
drv+=[('Mcal_n','n','calibrate_b','calibrate','vss','vss','0.15u',L13,1,''),
      ('Mcal_p','p','calibrate_b','calibrate','vdd','vdd','0.3u',L13,1,''),
      ('Mgate_caln','n','gate_cal','calibrate_b','vss','vss','0.15u',L13,1,''),
      ('Mgate_calp','p','gate_cal','calibrate_b','vdd','vdd','0.3u',L13,1,'')]
latch=[('Mlatch_pa','p','d','d_b','vdd','vdd','0.6u','0.2u',1,'longer than minimum: latch offset is divided by a preamplifier gain of only 1.5'),
       ('Mlatch_pb','p','d_b','d','vdd','vdd','0.6u','0.2u',1,''),
       ('Mlatch_na','n','d','d_b','foot','vss','1u','0.2u',1,''),
       ('Mlatch_nb','n','d_b','d','foot','vss','1u','0.2u',1,''),
       ('Mfoot','n','foot','latch','vss','vss','1u',L13,1,'')]
outp=[('Mq_n','n','q','d','vss','vss','0.6u',L13,1,'low threshold: q stays low while d only sags during fire'),
      ('Mq_p','p','q','d','vdd','vdd','0.3u',L13,1,''),
      ('Mq_bn','n','q_b','d_b','vss','vss','0.6u',L13,1,''),
      ('Mq_bp','p','q_b','d_b','vdd','vdd','0.3u',L13,1,'')]
groups=[('precharge',pre),('isolation',iso),('preamplifier',pair),('trim legs, dlb side (code)',legs_b),('trim legs, dl side (complement)',legs_a),('trim drivers',drv),('latch',latch),('outputs',outp)]
NOTE = 'T {typed out by cells/gen/sense_amp.py: edit the device lists there, not this file} -300 -450 0 0 0.25 0.25 {}'
(CELLS / 'sense_amp.sch').write_text(build('sense amplifier: gated preamplifier with 5-bit trim, then latch', ports, groups, extra_text=[NOTE]))
(CELLS / 'sense_amp.sym').write_text(symbol(ports))
