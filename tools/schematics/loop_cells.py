# ---------------------------------------------------------------
# loop_cells.py  writes the loop and cancellation schematics
# ---------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))

from xschem_writer import write
n, p, c, r = 'nmos', 'pmos', 'cmim', 'rppd'
def mos(kind, inst, d, g, s, b, w, l, ng=1, note=''):
    pins = {'D': d, 'G': g, 'S': s, 'B': b}
    return (kind, inst, pins, f'l={l} w={w} ng={ng} m=1', note)
def cap(inst, top, bot, side, note=''):
    return (c, inst, {'P': top, 'M': bot}, f'w={side} l={side} m=1', note)
def res(kind, inst, a, b, w, l, note=''):
    return (kind, inst, {'P': a, 'M': b}, f'w={w} l={l} b=0 m=1 body=VSS', note)

# ldo_ota
write('xschem/ldo_ota.sch', 'ldo_ota', 'NMOS-input error amplifier',
  [('iopin','VIN'),('iopin','VSS'),('ipin','REF'),('ipin','FB'),('opin','A'),('iopin','D'),('iopin','IB_OTA')],
  [('text','input pair'),
   mos(n,'M1','D','REF','TAIL','VSS','20u','1u',2,'weak inversion, WL 20 um2 for 2 mV offset'),
   mos(n,'M2','A','FB','TAIL','VSS','20u','1u',2,'FB on the inverting side'),
   ('text','tail'),
   mos(n,'MTD','IB_OTA','IB_OTA','VSS','VSS','4u','2u',1,'diode for IB_OTA'),
   mos(n,'MT','TAIL','IB_OTA','VSS','VSS','4u','2u',1,'1:1, 2 uA full, 0.5 uA low power'),
   ('text','mirror load'),
   mos(p,'M3','D','D','VIN','VIN','6u','1u',1,'diode node d, C_F lands here'),
   mos(p,'M4','A','D','VIN','VIN','6u','1u',1,'1 uA/um, matched by the second stage'),
   ('text','mirror boost'),
   mos(n,'MX1','D','IB_OTA','VSS','VSS','10u','2u',1,'5 uA keeps the d pole above the C_F loop'),
   mos(n,'MX2','A','IB_OTA','VSS','VSS','10u','2u',1,'equal sink on a, no offset'),
  ])

# ldo_stage2
write('xschem/ldo_stage2.sch', 'ldo_stage2', 'common-source stage with compensation',
  [('iopin','VIN'),('iopin','VSS'),('ipin','A'),('iopin','D'),('opin','PG'),('iopin','VOUT'),('ipin','RDY'),('iopin','IB_S2')],
  [('text','common source'),
   mos(p,'M5','PG','A','VIN','VIN','90u','1u',9,'90 uA at the OTA load density'),
   mos(n,'MSD','IB_S2','IB_S2','VSS','VSS','2u','2u',1,'diode for IB_S2'),
   mos(n,'M6','PG','IB_S2','VSS','VSS','90u','2u',9,'90 uA, 45:1'),
   ('text','compensation'),
   cap('CC','PG','ZC','45u','C_C 3 pF'),
   res(r,'RZ','ZC','A','1u','50u','R_Z 13 kOhm, damps the C_F loop at 50 uA; more peaks the gate loop at 20 mA'),
   cap('CF','VOUT','D','36.5u','C_F 2 pF into the mirror diode'),
   ('text','gate hold'),
   mos(p,'MPU','PG','RDY','VIN','VIN','20u','0.4u',2,'pass held off until RDY, stronger than the sink'),
  ])

# ldo_injector
write('xschem/ldo_injector.sch', 'ldo_injector', 'common-gate injector for capacitor cancellation',
  [('iopin','VIN'),('iopin','VSS'),('iopin','CGS'),('iopin','A'),('iopin','IB_INJ')],
  [('text','bias stack'),
   mos(n,'MB2','IB_INJ','IB_INJ','NB1','VSS','2u','2u',1,'common-gate bias, two Vgs'),
   mos(n,'MB1','NB1','NB1','VSS','VSS','2u','2u',1,''),
   mos(n,'MSK','CGS','NB1','VSS','VSS','2u','2u',1,'I_B 1 uA'),
   ('text','common gate'),
   mos(n,'MCG','X','IB_INJ','CGS','VSS','2u','1u',1,'takes s C_B VIN out of I_B'),
   mos(p,'MPX','X','X','VIN','VIN','2u','1u',1,''),
   ('text','output, N = 4'),
   mos(p,'MPO','A','X','VIN','VIN','8u','1u',4,'sources N (I_B - s C_B VIN) into a'),
   mos(n,'MNO','A','NB1','VSS','VSS','8u','2u',4,'returns the 4 uA DC part'),
  ])

# ldo_cbank
devs = [('text','fixed part C_0, 4 units')]
for i in range(4):
    devs.append(cap(f'CU{i}', 'VIN', 'CGS', '7u', '73.5 fF unit' if i == 0 else ''))
unit = 0
for bit, count in ((0, 1), (1, 2), (2, 4)):
    devs.append(('text', f'bit {bit}, {count} unit' + ('s' if count > 1 else '')))
    for k in range(count):
        devs.append(cap(f'CB{bit}{k}', 'VIN', f'S{bit}', '7u', ''))
    devs.append(mos(n, f'MS{bit}', f'S{bit}', f'TRIM_CB{bit}', 'CGS', 'VSS', '1u', '0.45u', 1, 'selected unit to CGS'))
    devs.append(mos(n, f'MG{bit}', f'S{bit}', f'BN{bit}', 'VSS', 'VSS', '1u', '0.45u', 1, 'idle unit to VSS'))
    devs.append(mos(p, f'MIP{bit}', f'BN{bit}', f'TRIM_CB{bit}', 'VIN', 'VIN', '1u', '0.4u', 1, ''))
    devs.append(mos(n, f'MIN{bit}', f'BN{bit}', f'TRIM_CB{bit}', 'VSS', 'VSS', '0.5u', '0.45u', 1, ''))
write('xschem/ldo_cbank.sch', 'ldo_cbank', 'trimmed C_B bank of cap_cmim units',
  [('iopin','VIN'),('iopin','VSS'),('iopin','CGS'),('ipin','TRIM_CB2'),('ipin','TRIM_CB1'),('ipin','TRIM_CB0')], devs, cols=5)

# ldo_pass
write('xschem/ldo_pass.sch', 'ldo_pass', 'PMOS pass device',
  [('iopin','VIN'),('ipin','PG'),('iopin','VOUT')],
  [mos(p,'MP','VOUT','PG','VIN','VIN','6000u','0.45u',600,'6 mm: saturated at VIN 1.6 V and 20 mA')])
