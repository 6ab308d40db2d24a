// ============================================================================
// detector.hpp        tri-state phase-frequency detector with window flag
// ============================================================================

#pragma once

// up rises on ref, dn on fb (late by the skew when positive, ref late when
// negative). With both high, both reset after the measured reset pulse.
// win rises when up or dn is still high a window delay after it rose, and
// falls with the reset.
struct Detector {
    double reset_pulse = 300e-12;
    double skew = 0;
    double window_delay = 0.5e-9;

    bool enabled = true;
    bool up = false, down = false, win = false;
    double up_rise = 0, down_rise = 0;
    long pulse = 0;                       // numbers each pair of pulses, so stale checks are ignored

    double ref_delay() const { return skew < 0 ? -skew : 0; }
    double fb_delay() const { return skew > 0 ? skew : 0; }

    // Returns true when both are now high, so a reset is due at time + reset_pulse.
    bool ref_edge(double time) {
        if (!enabled || up) return false;
        up = true;
        up_rise = time;
        return down;
    }

    bool fb_edge(double time) {
        if (!enabled || down) return false;
        down = true;
        down_rise = time;
        return up;
    }

    void reset() {
        up = down = win = false;
        ++pulse;
    }

    void disable() {
        enabled = false;
        reset();
    }
};
