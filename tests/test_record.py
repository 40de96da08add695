import numpy as np

from quefold import record


def write_run(folder, samples):
    for corner, value in [("tt", 1.5)] + [(f"tt_sample_{n}", float(n)) for n in range(1, samples + 1)]:
        path = folder / "spec" / "static" / corner
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"inl_max_lsb = {value}\nnote: not a figure\n")


def test_few_samples_get_a_column_each(tmp_path):
    write_run(tmp_path, 3)
    lines = record.printed(tmp_path)
    assert "| figure | tt | tt_sample_1 | tt_sample_2 | tt_sample_3 |" in lines
    assert "| inl_max_lsb | 1.5 | 1.0 | 2.0 | 3.0 |" in lines


def test_many_samples_get_their_mean_and_sigma(tmp_path):
    write_run(tmp_path, 12)
    lines = record.printed(tmp_path)
    assert "| figure | tt | mean of 12 samples | sigma of 12 samples |" in lines
    sigma = np.std(np.arange(1, 13), ddof=1)
    assert f"| inl_max_lsb | 1.5 | 6.5 | {sigma:.6g} |" in lines
