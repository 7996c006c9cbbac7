from lofsweep import crossings


def test_figures_read_every_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.0\nrezout_min_ohm      =  4.947555e+01 at=  2.0e+10\n")
    (tmp_path / "post.log").write_text("start_ns = 53.8\nstart_ns = 60.5\n")
    found = crossings.figures(tmp_path)
    assert found == {"rezout_min_ohm": [49.47555], "start_ns": [53.8, 60.5]}


def test_a_bench_that_printed_nothing_is_a_miss(tmp_path):
    folder = tmp_path / "ss_cold_hv" / "spec" / "pa_start" / "ss_cold_hv"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("start_ns = 612\n")
    lines, misses = crossings.table(tmp_path)
    assert ("ss_cold_hv", "pa_start", "start_ns", "612", "at most 500", "missed") in lines
    assert "ss_cold_hv pa_start" in misses
    assert "ss_cold_hv pd" in misses
    assert all(line[5] != "met" for line in lines if line[0] != "ss_cold_hv" and line[5] != "printed")


def test_worst_of_unequal_values_in_either_order():
    for values in ([560.0, 720.0, 610.0], [720.0, 610.0, 560.0]):
        assert crossings.worst(values, 500.0, 700.0) == 720.0
        assert crossings.worst(values, 500.0, None) == 560.0
        assert crossings.worst(values, None, 700.0) == 720.0
    assert crossings.worst([480.0, 690.0], 500.0, 700.0) == 480.0


def test_one_code_for_the_process_is_judged_by_the_deviation_rows(tmp_path):
    folder = tmp_path / "ss_cold" / "spec" / "deviation_process" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 5\ndev05_mhz = 612\ndev2_mhz = 640\ndev05_mhz = 488\ndev2_mhz = 590\n"
                                        "dev2_code7_0_mhz = 801\n")
    lines, misses = crossings.table(tmp_path)
    assert ("ss_cold", "deviation_process", "dev05_mhz", "488", "500 to 700", "missed") in lines
    assert ("ss_cold", "deviation_process", "dev2_mhz", "640", "500 to 700", "met") in lines
    assert ("ss_cold", "deviation_process", "dev2_code7_0_mhz", "801", "", "printed") in lines
    assert "ss_cold dev05" in misses
