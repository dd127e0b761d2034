from pinsize.spice import failed

SINGULAR = "Warning: singular matrix:  check node xdut.xbias.ctdiv\n\n"


def test_clean_log_passes():
    assert not failed("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n")


def test_error_fails():
    assert failed("Error: unknown subckt: pga\n")
    assert failed("run simulation(s) aborted\n")


def test_recovered_singular_matrix_passes():
    assert not failed(SINGULAR + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_singular_matrix_without_recovery_fails():
    assert failed(SINGULAR + "Note: Starting dynamic gmin stepping\n")
    assert failed(SINGULAR + SINGULAR + "Note: Dynamic gmin stepping completed\n") is False
    assert failed("Note: Dynamic gmin stepping completed\n" + SINGULAR)


def test_recovery_of_another_analysis_does_not_count():
    assert failed(SINGULAR + "Doing analysis at TEMP = 0\nNote: Dynamic gmin stepping completed\n")
