from gen import *

LS_PORTS = [('a', 'in'), ('y', 'out'), ('yb', 'out'), ('vdd12', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
PH_PORTS = [('s1', 'in'), ('s2', 'in'), ('s3', 'in'), ('pa', 'out'), ('pab', 'out'), ('pae', 'out'),
            ('pb', 'out'), ('pbb', 'out'), ('pbe', 'out'), ('vdd12', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
PDN_PORTS = [('bias_en', 'in'), ('pd33', 'out'), ('pd33b', 'out'), ('vdd12', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
BIAS_PORTS = [('iref', 'in'), ('pd33', 'in'), ('pd33b', 'in'), ('vbp', 'out'), ('vbn', 'out'), ('vdd', 'inout'), ('vss', 'inout')]

P = {}  # tunables
P.update(ls_wn='8u', ls_wp='0.3u', ls_lp='0.5u', ls_on='2u', ls_op='1u',
         li_n='1u', li_p='2u', drv_n='1.5u', drv_p='3.5u')


def ls():
    it = [
        ('M', 'MNI', LVN, P['li_n'], '0.2u', 'ab', 'a', 'vss', 'vss', 'input inverter, 1.2 V'),
        ('M', 'MPI', LVP, P['li_p'], '0.2u', 'ab', 'a', 'vdd12', 'vdd12', 'L=0.2u for leakage'),
        ('M', 'MN1', HVN, P['ls_wn'], '0.6u', 'n1', 'a', 'vss', 'vss', 'wide: 0.3 V overdrive at sf_cold'),
        ('M', 'MN2', HVN, P['ls_wn'], '0.6u', 'n2', 'ab', 'vss', 'vss', 'wide: 0.3 V overdrive at sf_cold'),
        ('M', 'MP1', HVP, P['ls_wp'], P['ls_lp'], 'n1', 'n2', 'vdd', 'vdd', 'weak latch, loses to MN1'),
        ('M', 'MP2', HVP, P['ls_wp'], P['ls_lp'], 'n2', 'n1', 'vdd', 'vdd', 'weak latch, loses to MN2'),
        ('M', 'MNY', HVN, P['ls_on'], '0.6u', 'y', 'n1', 'vss', 'vss', 'low threshold, speeds slow edge'),
        ('M', 'MPY', HVP, P['ls_op'], '0.5u', 'y', 'n1', 'vdd', 'vdd', 'low threshold, speeds slow edge'),
        ('M', 'MNYB', HVN, P['ls_on'], '0.6u', 'yb', 'n2', 'vss', 'vss', 'low threshold, as y'),
        ('M', 'MPYB', HVP, P['ls_op'], '0.5u', 'yb', 'n2', 'vdd', 'vdd', 'low threshold, as y'),
    ]
    write_sch('huitra_ls', LS_PORTS, it)


def nand2(tag, a, b, y, wn, wp, why):
    m = f'n{tag.lower()}'
    return [('M', f'MN{tag}a', HVN, wn, '0.6u', y, a, m, 'vss', why),
            ('M', f'MN{tag}b', HVN, wn, '0.6u', m, b, 'vss', 'vss', why),
            ('M', f'MP{tag}a', HVP, wp, '0.5u', y, a, 'vdd', 'vdd', why),
            ('M', f'MP{tag}b', HVP, wp, '0.5u', y, b, 'vdd', 'vdd', why)]


def aoi21(tag, a, b, c, y, wn, wp, why):
    # y = not((a and b) or c)
    m, k = f'n{tag.lower()}', f'p{tag.lower()}'
    return [('M', f'MN{tag}a', HVN, wn, '0.6u', y, a, m, 'vss', why),
            ('M', f'MN{tag}b', HVN, wn, '0.6u', m, b, 'vss', 'vss', why),
            ('M', f'MN{tag}c', HVN, '0.5u', '0.6u', y, c, 'vss', 'vss', why),
            ('M', f'MP{tag}a', HVP, wp, '0.5u', k, a, 'vdd', 'vdd', why),
            ('M', f'MP{tag}b', HVP, wp, '0.5u', k, b, 'vdd', 'vdd', why),
            ('M', f'MP{tag}c', HVP, wp, '0.5u', y, c, k, 'vdd', why)]


def phases():
    dn, dp = P['drv_n'], P['drv_p']
    it = [
        ('X', 'xls1', 'huitra_ls', ['s1', 'h1', 'h1b', 'vdd12', 'vdd', 'vss'], 'slot 1 shifter'),
        ('X', 'xls2', 'huitra_ls', ['s2', 'h2', 'h2b', 'vdd12', 'vdd', 'vss'], 'slot 2 shifter'),
        ('X', 'xls3', 'huitra_ls', ['s3', 'h3', 'h3b', 'vdd12', 'vdd', 'vss'], 'slot 3 shifter'),
    ]
    # phase a: request, set (waits for pbb high), early copy, main
    it += aoi21('SA', 'h1b', 'h3b', 'pb', 'sa', '1u', '2u', 's1 or s3, waits for pb off')
    it += nand2('EA', 'sa', 'pa', 'ea_n', '0.5u', '0.5u', 'pae rises after pa')
    it += inv('EA', 'ea_n', 'pae', dn, dp, 'pae driver, 20 fF')
    it += inv('DA1', 'pae', 'da1', '0.3u', '0.6u', 'early-fall delay')
    it += inv('DA2', 'da1', 'paed', '0.3u', '0.6u', 'early-fall delay')
    it += nor2('HA', 'sa', 'paed', 'pa_n', '0.5u', '2.5u', 'pa held until pae fell')
    it += inv('PA', 'pa_n', 'pa', dn, dp, 'pa driver, 30 fF')
    it += inv('QA', 'pa_n', 'qa', '0.5u', '1u', 'pab predriver')
    it += inv('PAB', 'qa', 'pab', dn, dp, 'pab driver, 30 fF')
    # phase b
    it += nor2('SB', 'h2b', 'pa', 'sb', '0.5u', '2u', 'waits for pa off')
    it += nand2('EB', 'sb', 'pb', 'eb_n', '0.5u', '0.5u', 'pbe rises after pb')
    it += inv('EB', 'eb_n', 'pbe', dn, dp, 'pbe driver, 20 fF')
    it += inv('DB1', 'pbe', 'db1', '0.3u', '0.6u', 'early-fall delay')
    it += inv('DB2', 'db1', 'pbed', '0.3u', '0.6u', 'early-fall delay')
    it += nor2('HB', 'sb', 'pbed', 'pb_n', '0.5u', '2.5u', 'pb held until pbe fell')
    it += inv('PB', 'pb_n', 'pb', dn, dp, 'pb driver, 30 fF')
    it += inv('QB', 'pb_n', 'qb', '0.5u', '1u', 'pbb predriver')
    it += inv('PBB', 'qb', 'pbb', dn, dp, 'pbb driver, 30 fF')
    write_sch('huitra_phases', PH_PORTS, it, cols=8)


def pdn():
    it = [('X', 'xls', 'huitra_ls', ['bias_en', 'en', 'enb', 'vdd12', 'vdd', 'vss'], 'bias_en to 3.3 V')]
    it += inv('D1', 'enb', 'pd33_n', '0.5u', '1u', 'pd33 predriver')
    it += inv('D2', 'pd33_n', 'pd33', '1u', '2u', 'pd33 driver')
    it += inv('B1', 'en', 'pd33b_n', '0.5u', '1u', 'pd33b predriver')
    it += inv('B2', 'pd33b_n', 'pd33b', '1u', '2u', 'pd33b driver')
    write_sch('huitra_pdn', PDN_PORTS, it)


def bias():
    it = [
        ('M', 'MN0', HVN, '2u', '2u', 'iref', 'iref', 'vss', 'vss', 'unit nmos, takes iref'),
        ('M', 'MN1', HVN, '2u', '2u', 'nm', 'iref', 'vss', 'vss', 'unit nmos, 20 uA'),
        ('M', 'MS1', HVN, '2u', '0.6u', 'vbp', 'pd33b', 'nm', 'vss', 'off in power-down'),
        ('M', 'MP1', HVP, '4u', '2u', 'vbp', 'vbp', 'vdd', 'vdd', 'unit pmos diode sets vbp'),
        ('M', 'MP2', HVP, '4u', '2u', 'vbn', 'vbp', 'vdd', 'vdd', 'unit pmos, 20 uA'),
        ('M', 'MN2', HVN, '2u', '2u', 'vbn', 'vbn', 'vss', 'vss', 'unit nmos diode sets vbn'),
        ('M', 'MPU', HVP, '1u', '0.5u', 'vbp', 'pd33b', 'vdd', 'vdd', 'vbp to vdd in power-down'),
        ('M', 'MND', HVN, '1u', '0.6u', 'vbn', 'pd33', 'vss', 'vss', 'vbn to vss in power-down'),
    ]
    write_sch('huitra_bias', BIAS_PORTS, it, cols=4)


def build():
    for n, p in (('huitra_ls', LS_PORTS), ('huitra_phases', PH_PORTS), ('huitra_pdn', PDN_PORTS),
                 ('huitra_bias', BIAS_PORTS)):
        write_sym(n, p)
    ls(); phases(); pdn(); bias()
