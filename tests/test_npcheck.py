"""The N/P cascade checker accepts NORA chains and names every illegal cascade."""
import pytest

from conftest import CASES
from ubmanch import npcheck


@pytest.mark.parametrize("case", ["np_good_chain.v", "np_domino.v", "np_slices.v", "np_footless_good.v",
                                  "np_bicmos_mixed.v"])
def test_accepts(case):
    assert npcheck.check_file(CASES / case) > 0


@pytest.mark.parametrize("case, words", [
    ("np_nn_cascade.v", "N->N cascade: net c1n from s0 (ubm_dn_aoi21_x1) is falling during evaluate and reaches N cell s1 (ubm_dn_aoi21_x1) input A2"),
    ("np_pp_cascade.v", "P->P cascade: net c1 from s0 (ubm_dp_nor4_x1) is rising during evaluate and reaches P cell s1 (ubm_dp_oai21_x1) input A2"),
    ("np_slice_into_p.v", "P->P cascade: net c4 from s0 (ubm_carry4_dyn) is rising during evaluate and reaches P cell s1 (ubm_dp_nor4_x1) input A"),
    ("np_bn_into_dn.v", "N->N cascade: net c1n from s0 (ubm_bn_aoi21_x1) is falling during evaluate and reaches N cell s1 (ubm_dn_aoi21_x1) input A2"),
    ("np_bp_into_dp.v", "P->P cascade: net c1 from s0 (ubm_bp_oai21_x1) is rising during evaluate and reaches P cell s1 (ubm_dp_oai21_x1) input A2"),
    ("np_buffered_nn.v", "net c1nb from s0 (ubm_dn_aoi21_x1) is falling during evaluate and reaches N cell s1 (ubm_bn_aoi21_x1) input A2"),
])
def test_rejects_and_names(case, words):
    with pytest.raises(npcheck.CascadeError) as e:
        npcheck.check_file(CASES / case)
    assert words in str(e.value)


def test_footless_input_needs_an_opposite_dynamic_driver():
    """Monotonic but illegal for a footless branch: a primary input, and a P output through a buffer."""
    with pytest.raises(npcheck.CascadeError) as e:
        npcheck.check_file(CASES / "np_footless_bad.v")
    msg = str(e.value)
    assert ("footless input A2 of N cell s0 (ubm_dn_aoi21f_x8): net ci is driven by no cell (a primary input)"
            in msg)
    assert ("footless input A2 of N cell s2 (ubm_dn_aoi21f_x8): net c2b is driven by b1 (sg13g2_buf_1)" in msg)
    assert "cell s1 " not in msg, "the legal footless P stage s1 was flagged"
