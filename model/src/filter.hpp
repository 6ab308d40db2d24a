// ============================================================================
// filter.hpp        loop filter, integrated exactly between events
// ============================================================================

#pragma once

#include <cmath>

// vctrl (v2) carries C2 with the oscillator's control node, and R leads to
// C1 (v1). Between events the pump current I and the forced tap (Vt through
// Rt) are constant, so
//
//   C2 dv2/dt = I + (Vt - v2)/Rt - (v2 - v1)/R
//   C1 dv1/dt = (v2 - v1)/R
//
// is x' = A x + b, solved as x(h) = e^(Ah) x0 + (integral of e^(As), 0..h) b.
class Filter {
public:
    double r = 20e3;
    double c1 = 13e-12;
    double c2 = 0.9e-12;

    double vctrl = 0.9;
    double vc1 = 0.9;

    struct Drive {
        double current = 0;
        bool forced = false;
        double tap_v = 0;
        double tap_r = 1e3;
    };

    // State after h seconds, left unchanged.
    void peek(double h, const Drive &drive, double &v2, double &v1) const {
        double g = drive.forced ? 1 / drive.tap_r : 0;
        double a11 = -(1 / r + g) / c2, a12 = 1 / (r * c2);
        double a21 = 1 / (r * c1), a22 = -1 / (r * c1);
        double b1 = (drive.current + g * drive.tap_v) / c2;

        // eigenvalues of A, real for this RC network
        double half = (a11 + a22) / 2;
        double det = a11 * a22 - a12 * a21;
        double root = std::sqrt(std::max(half * half - det, 0.0));
        double l1 = half + root, l2 = half - root;

        // e^(Ah) = c0 I + c1 A, and its integral k0 I + k1 A
        double e1 = std::exp(l1 * h), e2 = std::exp(l2 * h);
        double p1 = phi(l1, h), p2 = phi(l2, h);
        double span = l1 - l2;
        double m0 = (l1 * e2 - l2 * e1) / span, m1 = (e1 - e2) / span;
        double k0 = (l1 * p2 - l2 * p1) / span, k1 = (p1 - p2) / span;

        v2 = m0 * vctrl + m1 * (a11 * vctrl + a12 * vc1) + (k0 + k1 * a11) * b1;
        v1 = m0 * vc1 + m1 * (a21 * vctrl + a22 * vc1) + k1 * a21 * b1;
    }

    void advance(double h, const Drive &drive) {
        double v2, v1;
        peek(h, drive, v2, v1);
        vctrl = v2;
        vc1 = v1;
    }

private:
    // (e^(lh) - 1) / l, and h at l = 0
    static double phi(double l, double h) {
        return std::fabs(l * h) < 1e-12 ? h * (1 + l * h / 2) : std::expm1(l * h) / l;
    }
};
