from pcl.model import (BAD_TARGET, BAND, CODES_REGISTER, COMMAND, CTRL, ENABLE, FALLBACK, FINE, FINE_SHORT, FLAGS,
                       GAIN, HIGHEST_COUNT, HOLD_SHORT, HOLDS, IDLE, ILLEGAL, LAST_COUNT, LOWEST_COUNT, POINT_BAND,
                       POINT_FALLBACK, POINT_FINE, POINT_N, POINT_VALID, PRESET, STATUS, STORE_REFUSED, TARGET)

from .common import CARRY, MOVE, STATUS_BUSY, STATUS_GATE, phases, status_state


# REGISTERS AND ILLEGAL CODES

GAIN_RESET = 73            # gain word before any gain step

RESET_VALUES = {CTRL: 0, COMMAND: 0, TARGET: 192, GAIN: 0, BAND: 0, FINE: 32 << 8, POINT_N: 0, POINT_BAND: 0,
                POINT_FINE: 0, STATUS: STATUS_GATE, FLAGS: 0, CODES_REGISTER: 32 << 8, ILLEGAL: 0, LAST_COUNT: 0,
                LOWEST_COUNT: 1023, HOLDS: 0, HIGHEST_COUNT: 0}
READ_ONLY = (STATUS, CODES_REGISTER, ILLEGAL, LAST_COUNT, LOWEST_COUNT, HOLDS, HIGHEST_COUNT)


def registers(loop):
    return {address: loop.read(address) for address in RESET_VALUES}


def read_restart(loop, address):
    """A read that holds the bus on the address over one edge, as a driver's read does."""
    value = loop.read(address)
    loop.cycle()
    return value


def readback(tally, loop, address, written, expected=None):
    loop.write(address, written)
    value = loop.read(address)
    expected = written if expected is None else expected
    return tally.check(value == expected, "register_readback",
                       f"address {address} written {written:04x} reads {value:04x}, expected {expected:04x}")


def case_registers(fit, tally):
    loop = tally.loop(fit, phases(1, 1)[0], "registers")
    values = registers(loop)
    tally.check(values == {**RESET_VALUES, CTRL: ENABLE}, "reset_registers", f"{values}")

    # Read and write, with unused bits dropped
    for address, words in ((CTRL, (FALLBACK | HOLD_SHORT, ENABLE)), (COMMAND, (3 << 8, 1 << 8)),
                           (GAIN, (77, 1023)), (BAND, (31, 21)), (FINE, (0x3fff, 45 << 8 | 0x80))):
        for word in words:
            readback(tally, loop, address, word)
    for address, word, expected in ((CTRL, 0xfff9, 9), (COMMAND, 0xfcc0, 0), (GAIN, 0xfc4d, 77), (BAND, 0xffe0, 0),
                                    (FINE, 0xc000 | 45 << 8 | 0x80, 45 << 8 | 0x80), (BAND, 21, 21)):
        readback(tally, loop, address, word, expected)
    tally.check(loop.last.state == IDLE and not loop.read(STATUS) & STATUS_BUSY, "enable_idles",
                f"state {loop.last.state}")

    # Read-only addresses ignore writes
    before = registers(loop)
    for address in READ_ONLY:
        loop.write(address, 0xffff)
    after = registers(loop)
    tally.check(after == before, "read_only", f"{before} became {after}")

    # Target, refused values and the sticky flag
    loop.write(TARGET, 200)
    tally.check(loop.read(TARGET) == 200 and not loop.read(FLAGS), "target_accepted", "200")
    for refused in (127, 257, 300, 0, 0x80c0):
        loop.write(TARGET, refused)
        tally.check(loop.read(TARGET) == 200 and loop.read(FLAGS) == BAD_TARGET, "target_refused",
                    f"{refused}: TARGET reads {loop.read(TARGET)}, FLAGS {loop.read(FLAGS):04x}")
    loop.write(TARGET, 256)
    tally.check(loop.read(TARGET) == 256 and loop.read(FLAGS) == BAD_TARGET, "flag_sticky",
                f"FLAGS {loop.read(FLAGS):04x} after a good target")
    loop.write(FLAGS, 0)
    tally.check(loop.read(FLAGS) == BAD_TARGET, "flag_write_zero_keeps", f"FLAGS {loop.read(FLAGS):04x}")
    loop.write(FLAGS, BAD_TARGET)
    tally.check(loop.read(FLAGS) == 0, "flag_write_one_clears", f"FLAGS {loop.read(FLAGS):04x}")
    loop.write(TARGET, 128)

    # Points written and read by software, each point on its own
    words = {POINT_N: POINT_VALID | POINT_FALLBACK | 200, POINT_BAND: 17 << 10 | 99, POINT_FINE: 0x1234}
    loop.control(0, 3)
    for address, word in words.items():
        readback(tally, loop, address, word)
    loop.control(0, 1)
    tally.check([loop.read(address) for address in words] == [0, 0, 0], "empty_point_readback",
                f"point 1 reads {[hex(loop.read(address)) for address in words]}")
    readback(tally, loop, POINT_FINE, 0x2a5a)
    tally.check(loop.read(POINT_N) == 0 and loop.read(POINT_BAND) == 0, "point_words_apart",
                f"POINT_N {loop.read(POINT_N):04x}, POINT_BAND {loop.read(POINT_BAND):04x}")
    loop.control(0, 3)
    tally.check({address: loop.read(address) for address in words} == words, "point_readback",
                f"point 3 reads {[hex(loop.read(address)) for address in words]}")
    for refused in (POINT_VALID | 127, POINT_VALID | 257, POINT_VALID | 0x1ff):
        loop.write(POINT_N, refused)
        tally.check(loop.read(POINT_N) == words[POINT_N] and loop.read(FLAGS) == BAD_TARGET, "point_refused",
                    f"{refused:04x}: POINT_N reads {loop.read(POINT_N):04x}, FLAGS {loop.read(FLAGS):04x}")
        loop.write(FLAGS, BAD_TARGET)
    readback(tally, loop, POINT_N, 0)
    readback(tally, loop, POINT_N, POINT_FALLBACK | 300)

    # A store out of lock is refused and flagged
    loop.store(2)
    loop.run(2)
    tally.check(loop.read(POINT_N) == 0 and loop.read(FLAGS) == STORE_REFUSED, "store_refused",
                f"POINT_N {loop.read(POINT_N):04x}, FLAGS {loop.read(FLAGS):04x}")
    loop.write(FLAGS, STORE_REFUSED)
    tally.check(loop.read(FLAGS) == 0, "flag_write_one_clears", f"FLAGS {loop.read(FLAGS):04x}")

    # Preset codes with a fraction
    loop.write(GAIN, 77)
    loop.write(BAND, 21)
    loop.write(FINE, 45 << 8 | 0x80)
    loop.hold_short = True
    loop.control(PRESET)
    loop.run(1)
    codes, record = loop.read(CODES_REGISTER), loop.last
    tally.check(codes == 45 << 8 | 0x80 and record.band == 21 and record.fine_word == 45 << 8 | 0x80
                and record.state == FINE_SHORT and loop.read(BAND) == 21, "preset_start",
                f"CODES {codes:04x}, band {record.band}, fine word {record.fine_word:04x}, state {record.state}")
    status = loop.read(STATUS)
    tally.check(status_state(status) == FINE_SHORT and status & STATUS_BUSY and status >> 10 == 21
                and status & STATUS_GATE and record.gain == 77, "status_fields", f"STATUS {status:04x}, gain {record.gain}")
    # The preset runs the ring fast, so the short loop carries down, and under hold_short each carry
    # lands back on the short loop
    begin = loop.last.cycle
    loop.run(200)
    held = loop.records[begin:]
    tally.check(all(r.state in (FINE_SHORT, CARRY, MOVE) for r in held)
                and not any(r.window_done and r.window_long for r in held), "hold_short_holds",
                f"states {sorted({r.state for r in held})}, "
                f"{sum(r.window_done and r.window_long for r in held)} long windows")
    tally.check(loop.read(CODES_REGISTER) == loop.last.fine_word, "codes_live",
                f"CODES {loop.read(CODES_REGISTER):04x}, fine word {loop.last.fine_word:04x}")

    # Illegal sampled codes
    before = loop.read(ILLEGAL)
    first = loop.last.cycle + 1
    for code in (0x2, 0x5, 0x9):
        loop.force_state(code)
        loop.cycle()
    loop.run(3)
    loop.unchecked.append((first, loop.last.cycle + 40))
    after = loop.read(ILLEGAL)
    tally.check(after - before == 3, "illegal_counted", f"illegal count {before} to {after}")
    begin = loop.last.cycle
    loop.run(60)
    tally.check(sum(r.window_done for r in loop.records[begin:]) >= 10, "windows_after_illegal", "")

    # Gain override cleared, then disable
    loop.write(GAIN, 0)
    loop.run(1)
    tally.check(loop.read(GAIN) == 0 and loop.last.gain == GAIN_RESET, "gain_override_cleared",
                f"GAIN {loop.read(GAIN)}, gain in use {loop.last.gain}")
    loop.write(CTRL, 0)
    loop.run(2)
    tally.check(loop.last.state == IDLE and not loop.last.lock and not loop.read(STATUS) & STATUS_BUSY,
                "disable_idles", f"state {loop.last.state}")
