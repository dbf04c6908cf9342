#!/usr/bin/env python3
# cmfb block bench runner

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.normpath(os.path.join(HERE, '..', '..', 'cells'))
DECK = os.path.join(HERE, 'cmfb_bench.sp')
RUN_DIR = '/tmp/work_cmfb'
NET_DIR = os.path.join(RUN_DIR, 'net')

CORNERS = {
    'tt':      ('mos_tt', 'res_typ', 'cap_typ', 1.20, 27, 0.30),
    'ss_cold': ('mos_ss', 'res_wcs', 'cap_wcs', 1.08, -40, 0.22),
    'ff_hot':  ('mos_ff', 'res_bcs', 'cap_bcs', 1.32, 85, 0.33),
    'ss_hot':  ('mos_ss', 'res_wcs', 'cap_wcs', 1.08, 85, 0.33),
    'ff_cold': ('mos_ff', 'res_bcs', 'cap_bcs', 1.32, -40, 0.30),
}
CODES = [(10, 15), (0, 0)]
TRANSIENTS = ['ramp', 'low', 'high']
SEEDS = [1, 2, 3, 4, 5]

PM_MIN = 45.0
CM_MAX = 0.020
RAIL_MIN = 0.100
SETTLE_MAX = 100e-6
RUN_END = 300e-6


def en_bits(code):
    # odd n enables one weight, even n every weight up to n/2
    n = 10 - code
    on = [(n + 1) // 2] if n % 2 else list(range(n // 2 + 1))
    return [1 if i in on else 0 for i in range(6)]


def netlist_cell():
    home = os.path.join(RUN_DIR, 'xschem_home')
    os.makedirs(os.path.join(home, '.xschem'), exist_ok=True)
    os.makedirs(NET_DIR, exist_ok=True)
    rcfile = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/xschem/xschemrc')
    env = dict(os.environ, HOME=home, PDK='ihp-sg13g2')
    subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--tcl', 'set undo_type memory',
                    '--rcfile', rcfile, '-o', NET_DIR, 'cmfb.sch'],
                   cwd=CELLS, env=env, check=True, capture_output=True)
    text = open(os.path.join(NET_DIR, 'cmfb.spice')).read()
    if '**.subckt cmfb ' not in text:
        sys.exit('xschem netlist has no cmfb subcircuit')

    # rename the cell so that the bench's loop-break wrapper can be cmfb
    text = text.replace('**.subckt cmfb ', '.subckt cmfb_cell ').replace('**.ends', '.ends')
    text = re.sub(r'^\.end\s*$', '', text, flags=re.M)
    open(os.path.join(NET_DIR, 'cmfb_cell.spice'), 'w').write(text)
    print('progress: netlisted cells/cmfb.sch', flush=True)


def make_deck(corner, code, fine, mode, transient='ramp', seed=None):
    mos, res, cap, vdd, temp, vcm = CORNERS[corner]
    text = open(DECK).read()
    if seed is not None:
        mos += '_mismatch'
    text = text.replace('.lib cornerMOSlv.lib mos_tt', '.lib cornerMOSlv.lib ' + mos)
    text = text.replace('.lib cornerRES.lib res_typ', '.lib cornerRES.lib ' + res)
    text = text.replace('.lib cornerCAP.lib cap_typ', '.lib cornerCAP.lib ' + cap)
    text = text.replace('.temp 27', '.temp %g' % temp)
    text = text.replace('.param vdd=1.2 vcmv=0.30', '.param vdd=%g vcmv=%g' % (vdd, vcm))
    bits = ' '.join('b%d=%d' % (i, b) for i, b in enumerate(en_bits(code)))
    text = text.replace('.param fine=15 b0=1 b1=0 b2=0 b3=0 b4=0 b5=0', '.param fine=%d %s' % (fine, bits))
    ramp = 1 if transient == 'ramp' else 0
    preset = vdd if transient == 'high' else 0
    text = text.replace('.param mode=0 ramp=0 preset=0', '.param mode=%d ramp=%d preset=%g' % (mode, ramp, preset))
    if seed is not None:
        text = text.replace('.option method', '.option seed=%d\n.option method' % seed)
    return text


def run_case(case):
    name, text = case
    folder = os.path.join(RUN_DIR, 'run', name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/ngspice/.spiceinit'), folder)
    open(os.path.join(folder, 'deck.sp'), 'w').write(text)
    proc = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK='ihp-sg13g2'))
    open(os.path.join(folder, 'ngspice.log'), 'w').write(proc.stdout + proc.stderr)
    values = {}
    for line in proc.stdout.splitlines():
        match = re.match(r'\s*(\w+)\s+=\s+(\S+)', line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    print('progress: %s done' % name, flush=True)
    return name, values


def need(values, keys, name, failures):
    missing = [k for k in keys if k not in values]
    if missing:
        failures.append('%s: no %s' % (name, ', '.join(missing)))
        return False
    return True


def report_ac(results, corners, failures):
    print('\nCM loop gain, all loops closed (break at the cmfb sense gates)')
    print('%-8s %-6s | %7s %9s %6s | %7s %9s %6s' % ('corner', 'code', 'v1 dB', 'v1 ugf', 'v1 pm', 'v2 dB', 'v2 ugf', 'v2 pm'))
    for corner in corners:
        for code, fine in CODES:
            name = 'ac_%s_c%d_f%d' % (corner, code, fine)
            v = results[name]
            if not need(v, ['gain_v1', 'ugf_v1', 'pm_v1', 'gain_v2', 'ugf_v2', 'pm_v2'], name, failures):
                continue
            print('%-8s %2d/%-3d | %7.1f %6.2f MHz %6.1f | %7.1f %6.2f MHz %6.1f' % (
                corner, code, fine, v['gain_v1'], v['ugf_v1'] / 1e6, v['pm_v1'],
                v['gain_v2'], v['ugf_v2'] / 1e6, v['pm_v2']))
            for node in ('v1', 'v2'):
                if v['pm_' + node] < PM_MIN:
                    failures.append('%s: phase margin at %s %.1f deg' % (name, node, v['pm_' + node]))

    print('\nDC common mode and trim drive')
    print('%-8s %-6s | %7s %7s | %6s %6s %6s %6s | %7s %7s | %6s %6s | %7s %5s' % (
        'corner', 'code', 'err v1', 'err v2', 'vctl1', 'vctlb1', 'vctl2', 'vctlb2', 'steer1', 'steer2',
        'rail1', 'rail2', 'swing', 'I uA'))
    for corner in corners:
        for code, fine in CODES:
            name = 'ac_%s_c%d_f%d' % (corner, code, fine)
            v = results[name]
            keys = ['cm_err_v1', 'cm_err_v2', 'vctl_v1', 'vctlb_v1', 'vctl_v2', 'vctlb_v2', 'supply',
                    'cm_err_v2_swing', 'cell_current', 't_margin_v1', 't_margin_v2']
            if not need(v, keys, name, failures):
                continue
            rails = []
            for node in ('v1', 'v2'):
                levels = (v['vctl_' + node], v['vctlb_' + node])
                rails.append(min(min(levels), v['supply'] - max(levels)))
            print('%-8s %2d/%-3d | %5.1f mV %4.1f mV | %6.3f %6.3f %6.3f %6.3f | %7.3f %7.3f | %6.3f %6.3f | %4.1f mV %5.2f' % (
                corner, code, fine, v['cm_err_v1'] * 1e3, v['cm_err_v2'] * 1e3,
                v['vctl_v1'], v['vctlb_v1'], v['vctl_v2'], v['vctlb_v2'],
                v['vctl_v1'] - v['vctlb_v1'], v['vctl_v2'] - v['vctlb_v2'], rails[0], rails[1],
                v['cm_err_v2_swing'] * 1e3, v['cell_current'] * 1e6))
            for node, rail in zip(('v1', 'v2'), rails):
                if abs(v['cm_err_' + node]) > CM_MAX:
                    failures.append('%s: CM error at %s %.1f mV' % (name, node, v['cm_err_' + node] * 1e3))
                if rail < RAIL_MIN:
                    failures.append('%s: vctl rail margin at %s %.3f V' % (name, node, rail))
            print('%-8s %-6s   steering tail t above limiter VDS,sat: %.3f V (v1), %.3f V (v2)' % (
                '', '', v['t_margin_v1'], v['t_margin_v2']))


def report_tran(results, corners, failures):
    print('\nStart-up and recovery, time until both nodes stay within 20 mV of vcm')
    print('%-8s %-6s | %10s %10s %10s' % ('corner', 'code', 'ramp us', 'vss us', 'vdd us'))
    for corner in corners:
        for code, fine in CODES:
            cells = []
            for transient in TRANSIENTS:
                name = 'tr_%s_c%d_f%d_%s' % (corner, code, fine, transient)
                v = results[name]
                if not need(v, ['settle', 'end_err_v1', 'end_err_v2'], name, failures):
                    cells.append('failed')
                    continue
                settled = max(v['end_err_v1'], v['end_err_v2']) < CM_MAX and v['settle'] < RUN_END * 0.999
                cells.append('%.1f' % (v['settle'] * 1e6) if settled else 'never')
                if transient == 'ramp' and (not settled or v['settle'] > SETTLE_MAX):
                    failures.append('%s: start-up %s' % (name, cells[-1]))
                if transient != 'ramp' and not settled:
                    failures.append('%s: no recovery in 300 us' % name)
            print('%-8s %2d/%-3d | %10s %10s %10s' % (corner, code, fine, *cells))


def report_mc(results, failures):
    print('\nMismatch, ff_cold, code 0, fine 0')
    print('%-5s | %7s %7s | %7s %7s | %6s %6s | %6s %6s' % (
        'seed', 'err v1', 'err v2', 'steer1', 'steer2', 'rail1', 'rail2', 'pm v1', 'pm v2'))
    for seed in SEEDS:
        name = 'mc_ff_cold_c0_f0_seed%d' % seed
        v = results[name]
        keys = ['cm_err_v1', 'cm_err_v2', 'vctl_v1', 'vctlb_v1', 'vctl_v2', 'vctlb_v2', 'supply', 'pm_v1', 'pm_v2']
        if not need(v, keys, name, failures):
            continue
        rails = []
        for node in ('v1', 'v2'):
            levels = (v['vctl_' + node], v['vctlb_' + node])
            rails.append(min(min(levels), v['supply'] - max(levels)))
        print('%-5d | %4.1f mV %4.1f mV | %7.3f %7.3f | %6.3f %6.3f | %6.1f %6.1f' % (
            seed, v['cm_err_v1'] * 1e3, v['cm_err_v2'] * 1e3, v['vctl_v1'] - v['vctlb_v1'],
            v['vctl_v2'] - v['vctlb_v2'], rails[0], rails[1], v['pm_v1'], v['pm_v2']))
        for node, rail in zip(('v1', 'v2'), rails):
            if abs(v['cm_err_' + node]) > CM_MAX:
                failures.append('%s: CM error at %s' % (name, node))
            if rail < RAIL_MIN:
                failures.append('%s: vctl rail margin at %s' % (name, node))
            if v['pm_' + node] < PM_MIN:
                failures.append('%s: phase margin at %s' % (name, node))


def main():
    parser = argparse.ArgumentParser(description='cmfb block bench in the prototype filter')
    parser.add_argument('--only', choices=['ac', 'tran', 'mc'], action='append')
    parser.add_argument('--corners', default=','.join(CORNERS))
    parser.add_argument('--jobs', type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    parts = args.only or ['ac', 'tran', 'mc']
    corners = args.corners.split(',')

    netlist_cell()

    # collect the runs
    cases = []
    for corner in corners:
        for code, fine in CODES:
            if 'ac' in parts:
                cases.append(('ac_%s_c%d_f%d' % (corner, code, fine), make_deck(corner, code, fine, 0)))
            if 'tran' in parts:
                for transient in TRANSIENTS:
                    cases.append(('tr_%s_c%d_f%d_%s' % (corner, code, fine, transient),
                                  make_deck(corner, code, fine, 1, transient)))
    if 'mc' in parts:
        for seed in SEEDS:
            cases.append(('mc_ff_cold_c0_f0_seed%d' % seed, make_deck('ff_cold', 0, 0, 0, seed=seed)))
    print('progress: %d runs, %d at a time' % (len(cases), args.jobs), flush=True)

    # simulate, slow transients first
    cases.sort(key=lambda case: not case[0].startswith('tr_'))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(run_case, cases))

    failures = []
    if 'ac' in parts:
        report_ac(results, corners, failures)
    if 'tran' in parts:
        report_tran(results, corners, failures)
    if 'mc' in parts:
        report_mc(results, failures)

    print()
    for failure in failures:
        print('MISS', failure)
    print('cmfb bench: %s' % ('pass' if not failures else '%d misses' % len(failures)))
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main())
