"""Band tables and the search's expected outcome for the logic bench."""

from dataclasses import replace

from model.parameters import BandTable, Parameters

KEEP_MAX = 257
FAIL_SPAN = 3
WINDOW = 256


def shifted(table, hertz):
    """A copy of a band table with every band moved by `hertz`."""
    curves = {key: (volts, tuple(value + hertz for value in values))
              for key, (volts, values) in table.curves.items()}
    return BandTable(curves, table.temps)


def stepped(before, after, temp=27.0, step_temp=28.0):
    """A table that reads `before` at temp and `after` at step_temp.

    The plant takes its band table once, so a bench changes the table during a run by moving the
    plant's temp_c from temp to step_temp.
    """
    curves = {}
    for band in range(16):
        curves[(band, temp)] = before.curves[(band, temp)]
        curves[(band, step_temp)] = after.curves[(band, temp)]
    return BandTable(curves, (temp, step_temp))


def with_table(parameters, table):
    return replace(parameters, band_table=table).check()


def counts(parameters, temp_c=27.0):
    """The exact fb count over the window for every band at the preset voltage."""
    scale = WINDOW / (parameters.fref * parameters.divide)
    return [parameters.band_table.frequency(band, parameters.preset_v, temp_c) * scale for band in range(16)]


def search_outcomes(exact):
    """Every (code, zero counted, cal_fail) that the search can give when each count may read one
    below or above its exact value."""

    def readings(value):
        low = int(value // 1)
        return {low, low + 1} if value != low else {low}

    outcomes = set()

    def walk(bit, kept, kept_count):
        if bit < 0:
            if kept_count is None:
                for reading in readings(exact[0]):
                    outcomes.add((0, True, abs(reading - WINDOW) > FAIL_SPAN))
            else:
                outcomes.add((kept, False, abs(kept_count - WINDOW) > FAIL_SPAN))
            return
        trial = kept | (1 << bit)
        for reading in readings(exact[trial]):
            if reading <= KEEP_MAX:
                walk(bit - 1, trial, reading)
            else:
                walk(bit - 1, kept, kept_count)

    walk(3, 0, None)
    return outcomes


def typical():
    return Parameters.typical()
