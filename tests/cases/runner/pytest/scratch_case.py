def test_writes_scratch(tmp_path):
    (tmp_path / "left.txt").write_text("scratch\n")
    assert (tmp_path / "left.txt").exists()
