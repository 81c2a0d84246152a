from sokbern import array_study


def test_committed_tables_equal_the_generator(tmp_path):
    assert array_study.OUT.read_text() == array_study.text(tmp_path)


def test_the_tables_mark_one_chosen_unit(tmp_path):
    assert array_study.OUT.read_text().count("(chosen)") == 1
