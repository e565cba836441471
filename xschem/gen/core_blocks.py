# sizes
P = dict(
    n_mem_w='8u', n_mem_l='2u', n_cas_w='10u', n_cas_l='1u', n_cmim='7u',
    n_amp_w='16u', n_amp_l='0.6u', n_load_w='8u', n_comp='8u',
    p_mem_w='14u', p_mem_l='1u', p_cas_w='16u', p_cas_l='1u', p_cmim='4u',
    p_amp_w='32u', p_amp_l='0.6u', p_load_w='4u', p_comp='8u',
    sw_w='1u', sw_l='0.6u',
)
P.update(OVR if 'OVR' in globals() else {})

# NMOS memory: memory device, cascode, sampling switch
s = Sch('huitra_nmem', ['io', 'sg', 'xs', 'cg', 'vss'])
s.mos('n', 'M1', P['n_mem_w'], P['n_mem_l'], 'xs', 'gate', 'vss', 'vss', 'memory device, W/L sets gm and input level')
s.mos('n', 'M2', P['n_cas_w'], P['n_cas_l'], 'io', 'cg', 'xs', 'vss', 'cascode, wide for low Vdsat')
s.mos('n', 'MS', P['sw_w'], P['sw_l'], 'io', 'sg', 'gate', 'vss', 'sampling switch, L for full Vgs, W trades RC for charge')
if P['n_cmim']:
    s.cap('C1', 'gate', 'vss', 'memory cap, sets gm/C and kT/C', w=P['n_cmim'], l=P['n_cmim'])
s.cap('C2', 'gate', 'vss', 'gate wire', c='3f')
s.cap('C3', 'xs', 'vss', 'cascode source wire', c='2f')
s.write()

# NMOS regulating amplifier
s = Sch('huitra_namp', ['xs', 'cg', 'vbp', 'vdd', 'vss'])
s.mos('n', 'MA', P['n_amp_w'], P['n_amp_l'], 'cg', 'xs', 'vss', 'vss', 'wide, weak inversion: low Vgs keeps M2 headroom')
s.mos('p', 'ML', P['n_load_w'], '2u', 'cg', 'vbp', 'vdd', 'vdd', 'two bias units, 40 uA')
if P['n_comp']:
    s.cap('CC', 'cg', 'vss', 'loop compensation', w=P['n_comp'], l=P['n_comp'])
s.cap('C1', 'cg', 'vss', 'cascode gate wire', c='2f')
s.write()

s = Sch('huitra_ncell', ['io', 'sg', 'vbp', 'vdd', 'vss'])
s.inst('huitra_nmem', 'xmem', ['io', 'sg', 'xs', 'cg', 'vss'], dict(io='io', sg='sg', xs='xs', cg='cg', vss='vss'), 'memory device, cascode and switch')
s.inst('huitra_namp', 'xamp', ['xs', 'cg', 'vbp', 'vdd', 'vss'], dict(xs='xs', cg='cg', vbp='vbp', vdd='vdd', vss='vss'), 'regulating amplifier')
s.write()

# PMOS memory
s = Sch('huitra_pmem', ['io', 'sg', 'xs', 'cg', 'vdd', 'vss'])
s.mos('p', 'M1', P['p_mem_w'], P['p_mem_l'], 'xs', 'gate', 'vdd', 'vdd', 'memory device, W/L sets gm and input level')
s.mos('p', 'M2', P['p_cas_w'], P['p_cas_l'], 'io', 'cg', 'xs', 'vdd', 'cascode, wide for low Vdsat')
s.mos('n', 'MS', P['sw_w'], P['sw_l'], 'io', 'sg', 'gate', 'vss', 'same switch as the NMOS cell')
if P['p_cmim']:
    s.cap('C1', 'vdd', 'gate', 'memory cap, sized so both feedthroughs cancel at tt', w=P['p_cmim'], l=P['p_cmim'])
s.cap('C2', 'gate', 'vss', 'gate wire', c='3f')
s.cap('C3', 'xs', 'vss', 'cascode source wire', c='2f')
s.write()

s = Sch('huitra_pamp', ['xs', 'cg', 'vbn', 'vdd', 'vss'])
s.mos('p', 'MA', P['p_amp_w'], P['p_amp_l'], 'cg', 'xs', 'vdd', 'vdd', 'wide, weak inversion: low Vsg keeps M2 headroom')
s.mos('n', 'ML', P['p_load_w'], '2u', 'cg', 'vbn', 'vss', 'vss', 'two bias units, 40 uA')
if P['p_comp']:
    s.cap('CC', 'vdd', 'cg', 'loop compensation', w=P['p_comp'], l=P['p_comp'])
s.cap('C1', 'cg', 'vss', 'cascode gate wire', c='2f')
s.write()

s = Sch('huitra_pcell', ['io', 'sg', 'vbn', 'vdd', 'vss'])
s.inst('huitra_pmem', 'xmem', ['io', 'sg', 'xs', 'cg', 'vdd', 'vss'], dict(io='io', sg='sg', xs='xs', cg='cg', vdd='vdd', vss='vss'), 'memory device, cascode and switch')
s.inst('huitra_pamp', 'xamp', ['xs', 'cg', 'vbn', 'vdd', 'vss'], dict(xs='xs', cg='cg', vbn='vbn', vdd='vdd', vss='vss'), 'regulating amplifier')
s.write()

# bootstrapped gate drive
s = Sch('huitra_boot', ['ph', 'io', 'sg', 'vdd', 'vss'])
s.mos('p', 'MI1', '1u', '0.5u', 'phb', 'ph', 'vdd', 'vdd', 'ph inverter')
s.mos('n', 'MI2', '0.5u', '0.6u', 'phb', 'ph', 'vss', 'vss', 'ph inverter')
s.cap('CB', 'top', 'bot', 'boot cap, 10x sg load', w='10u', l='10u')
s.mos('p', 'MI3', '0.5u', '1u', 'phd', 'phb', 'vdd', 'vdd', 'delayed ph, long for delay')
s.mos('n', 'MI4', '0.3u', '1u', 'phd', 'phb', 'vss', 'vss', 'delayed ph, long for delay')
s.mos('p', 'MR1', '1u', '0.5u', 'nx', 'ph', 'vdd', 'vdd', 'NOR of ph and delayed ph')
s.mos('p', 'MR2', '1u', '0.5u', 'dis', 'phd', 'nx', 'vdd', 'NOR of ph and delayed ph')
s.mos('n', 'MR3', '0.5u', '0.6u', 'dis', 'ph', 'vss', 'vss', 'NOR: off at once as ph rises')
s.mos('n', 'MR4', '0.5u', '0.6u', 'dis', 'phd', 'vss', 'vss', 'NOR')
s.mos('n', 'MB1', '1u', '0.6u', 'bot', 'dis', 'vss', 'vss', 'discharges bottom plate once MB2 is off')
s.mos('p', 'MT1', '1u', '0.5u', 'vdd', 'sg', 'top', 'top', 'charges top plate; well on top, the highest node')
s.mos('n', 'MB2', '1u', '0.6u', 'io', 'sg', 'bot', 'vss', 'bottom plate onto io while on')
s.mos('p', 'MT2', '1u', '0.5u', 'sg', 'gx', 'top', 'top', 'top plate onto sg while on')
s.cap('CK', 'phb', 'gx', 'kicks MT2 off before sg falls, on as ph rises', w='5u', l='5u')
s.mos('p', 'MG1', '0.5u', '0.5u', 'gx', 'sg', 'top', 'top', 'holds MT2 off while off; weak')
s.mos('n', 'MG2', '0.5u', '0.6u', 'gx', 'sg', 'bot', 'vss', 'holds MT2 gate at bottom plate: Vsg = vdd')
s.mos('n', 'MG3', '1u', '0.6u', 'gx', 'ph', 'bot', 'vss', 'starts MT2, beats MG1')
s.mos('n', 'MD1', '2u', '0.6u', 'sg', 'vdd', 'mid', 'vss', 'cascode: sg rises above vdd')
s.mos('n', 'MD2', '2u', '0.6u', 'mid', 'phb', 'vss', 'vss', 'pulls sg to 0 while off')
s.cap('C1', 'sg', 'vss', 'switch gate wire', c='3f')
s.cap('C2', 'top', 'vss', 'top plate wire', c='2f')
s.write()

# double cell
s = Sch('huitra_dcell', ['in', 'out', 'pa', 'pab', 'pae', 'pb', 'pbb', 'pbe', 'pd33', 'vbp', 'vbn', 'vdd', 'vss'])
s.inst('huitra_ncell', 'xn', ['io', 'sg', 'vbp', 'vdd', 'vss'], dict(io='nio', sg='nsg', vbp='vbp', vdd='vdd', vss='vss'), 'NMOS cell, samples in')
s.inst('huitra_pcell', 'xp', ['io', 'sg', 'vbn', 'vdd', 'vss'], dict(io='pio', sg='psg', vbn='vbn', vdd='vdd', vss='vss'), 'PMOS cell, drives out')
s.inst('huitra_boot', 'xbn', ['ph', 'io', 'sg', 'vdd', 'vss'], dict(ph='pae', io='nio', sg='nsg', vdd='vdd', vss='vss'), 'NMOS cell switch drive')
s.inst('huitra_boot', 'xbp', ['ph', 'io', 'sg', 'vdd', 'vss'], dict(ph='pbe', io='pio', sg='psg', vdd='vdd', vss='vss'), 'PMOS cell switch drive, same as xbn')
s.mos('n', 'MIN', '2u', '0.6u', 'in', 'pa', 'nio', 'vss', 'input switch')
s.mos('p', 'MIP', '4u', '0.5u', 'nio', 'pab', 'in', 'vdd', 'input switch')
s.mos('n', 'MTN', '2u', '0.6u', 'nio', 'pb', 'pio', 'vss', 'isolation switch')
s.mos('p', 'MTP', '4u', '0.5u', 'pio', 'pbb', 'nio', 'vdd', 'isolation switch, carries it near 2.2 V')
s.mos('n', 'MON', '2u', '0.6u', 'pio', 'pa', 'out', 'vss', 'output switch')
s.mos('p', 'MOP', '4u', '0.5u', 'out', 'pab', 'pio', 'vdd', 'output switch')
s.mos('n', 'MCS', '2u', '0.6u', 'in', 'pab', 'clamp', 'vss', 'clamp switch')
s.mos('n', 'MCR', P['n_mem_w'], P['n_mem_l'], 'clamp', 'clamp', 'vss', 'vss', 'clamp, replica of the NMOS memory device')
s.cap('C1', 'nio', 'vss', 'io wire', c='5f')
s.cap('C2', 'pio', 'vss', 'io wire', c='5f')
s.cap('C3', 'nsg', 'vss', 'switch gate wire', c='3f')
s.cap('C4', 'psg', 'vss', 'switch gate wire', c='3f')
s.cap('C5', 'in', 'vss', 'input wire', c='5f')
s.write()
