// ----------------------------------------------------------------------------
// harness.cpp  steps the URBOS model through a record
// ----------------------------------------------------------------------------
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vurbos_sha_model.h"
#include "verilated.h"

namespace {

// Input errors exit with 2, a record that yields no sample with 1.
constexpr int kBadInput = 2;
constexpr int kNoSample = 1;

std::string out_path;

[[noreturn]] void fail(int code, const std::string& message) {
    std::fprintf(stderr, "urbos_sha_model: %s\n", message.c_str());
    if (!out_path.empty()) std::remove(out_path.c_str());
    std::exit(code);
}

bool parse_real(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && *end == '\0' && std::isfinite(value);
}

bool parse_seed(const std::string& text, uint64_t& value) {
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtoull(text.c_str(), &end, 10);
    return errno == 0 && *end == '\0';
}

std::vector<std::string> fields(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::string seconds(double t) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

std::string where(const std::string& file, long line) {
    return file + ":" + std::to_string(line);
}

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------
struct Params {
    std::map<std::string, double*> reals;
    double period = 0.0;
    uint64_t seed = 0;
};

void read_params(const std::string& path, Params& params) {
    std::ifstream file(path);
    if (!file) fail(kBadInput, "cannot open " + path);

    std::map<std::string, bool> given;
    std::string line;
    long number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        const auto words = fields(line);
        if (words.empty()) continue;
        if (words.size() != 2) fail(kBadInput, where(path, number) + ": expected `name value`");

        const std::string& name = words[0];
        const std::string& text = words[1];
        if (given.count(name)) fail(kBadInput, where(path, number) + ": " + name + " given twice");
        given[name] = true;

        if (name == "seed") {
            if (!parse_seed(text, params.seed))
                fail(kBadInput, where(path, number) + ": seed `" + text + "` is not an unsigned integer");
            continue;
        }
        double value = 0.0;
        if (!parse_real(text, value))
            fail(kBadInput, where(path, number) + ": " + name + " `" + text + "` is not a finite number");
        if (name == "period") {
            params.period = value;
        } else if (params.reals.count(name)) {
            *params.reals[name] = value;
        } else {
            fail(kBadInput, where(path, number) + ": unknown parameter " + name);
        }
    }

    std::vector<std::string> names = {"period", "seed"};
    for (const auto& entry : params.reals) names.push_back(entry.first);
    for (const auto& name : names)
        if (!given.count(name)) fail(kBadInput, path + ": parameter " + name + " is missing");
}

void check_params(const Vurbos_sha_model& top, double period) {
    if (!(0.0 < top.track_start && top.track_start < top.sample_at && top.sample_at < top.hold_start
          && top.hold_start < top.read_at && top.read_at < period + top.track_start))
        fail(kBadInput, "windows must satisfy 0 < track_start < sample_at < hold_start < read_at < period + track_start");
    if (!(top.loop_crossover_hz > 0.0)) fail(kBadInput, "loop_crossover_hz must be positive");
    if (!(top.phase_margin_deg > 0.0 && top.phase_margin_deg < 90.0))
        fail(kBadInput, "phase_margin_deg must lie between 0 and 90");
    if (!(top.slew_rate > 0.0)) fail(kBadInput, "slew_rate must be positive");
    if (!(top.noise_rms >= 0.0)) fail(kBadInput, "noise_rms must not be negative");
}

// The model rounds each window to whole steps, so the rounded windows must
// keep their order.
void check_step(const Vurbos_sha_model& top, double period, double dt) {
    const auto steps = [dt](double t) { return std::floor(t / dt + 0.5); };
    if (!(steps(top.track_start) < steps(top.sample_at) && steps(top.sample_at) < steps(top.hold_start)
          && steps(top.hold_start) < steps(top.read_at) && steps(top.read_at) < steps(period + top.track_start)))
        fail(kBadInput, "a step of " + seconds(dt) + " is too coarse for the clock windows");
}

// ----------------------------------------------------------------------------
// Record
// ----------------------------------------------------------------------------
struct Line {
    double t, vin, vcm;
    bool clk;
};

bool parse_line(const std::string& text, Line& line) {
    const auto words = fields(text);
    if (words.size() != 4) return false;
    double clk = 0.0;
    if (!parse_real(words[0], line.t) || !parse_real(words[1], line.vin) || !parse_real(words[2], line.vcm)
        || !parse_real(words[3], clk))
        return false;
    if (clk != 0.0 && clk != 1.0) return false;
    line.clk = clk == 1.0;
    return true;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string::size_type start = 0, end = 0;
    while ((end = text.find(separator, start)) != std::string::npos) {
        parts.push_back(text.substr(start, end - start));
        start = end + 1;
    }
    parts.push_back(text.substr(start));
    return parts;
}

// ----------------------------------------------------------------------------
// Generated sine
// ----------------------------------------------------------------------------
// A record `sine:FREQUENCY:AMPLITUDE:PERIODS:STEP` is made here line by line,
// because a long record at a 10 ps step runs to millions of text lines. The
// lines equal those of urbos/sha_model.sine_record with a 0.9 V offset.
constexpr double kMid = 0.9;
constexpr double kPi = 3.14159265358979323846;

struct Sine {
    double frequency = 0.0, amplitude = 0.0, step = 0.0;
    long per_period = 0, count = 0, next = 0;
};

bool is_sine(const std::string& record) { return record.rfind("sine:", 0) == 0; }

Sine parse_sine(const std::string& record, double period) {
    const auto parts = split(record, ':');
    if (parts.size() != 5) fail(kBadInput, record + ": expected sine:FREQUENCY:AMPLITUDE:PERIODS:STEP");

    Sine sine;
    uint64_t periods = 0;
    if (!parse_real(parts[1], sine.frequency) || !(sine.frequency > 0.0))
        fail(kBadInput, record + ": frequency `" + parts[1] + "` is not a positive number");
    if (!parse_real(parts[2], sine.amplitude) || !(sine.amplitude >= 0.0))
        fail(kBadInput, record + ": amplitude `" + parts[2] + "` is not a number of at least 0");
    if (!parse_seed(parts[3], periods) || periods == 0 || periods > 1000000)
        fail(kBadInput, record + ": periods `" + parts[3] + "` is not a whole number from 1 to 1000000");
    if (!parse_real(parts[4], sine.step) || !(sine.step > 0.0))
        fail(kBadInput, record + ": step `" + parts[4] + "` is not a positive number");

    const double ratio = period / sine.step;
    if (!(ratio >= 2.0 && ratio < 1e9))
        fail(kBadInput, record + ": step of " + seconds(sine.step) + " does not fit the period");
    sine.per_period = std::lround(ratio);
    if (std::fabs(sine.per_period * sine.step - period) > 1e-9 * period)
        fail(kBadInput, record + ": the period is not a whole number of " + seconds(sine.step) + " steps");
    sine.count = static_cast<long>(periods) * sine.per_period;
    return sine;
}

bool next_sine(Sine& sine, Line& line) {
    if (sine.next >= sine.count) return false;
    const long index = sine.next++;
    line.t = index * sine.step;
    line.vin = kMid + sine.amplitude * std::sin(2 * kPi * sine.frequency * line.t);
    line.vcm = kMid;
    line.clk = index % sine.per_period < sine.per_period / 2.0;
    return true;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: urbos_sha_model PARAMS RECORD|sine:FREQUENCY:AMPLITUDE:PERIODS:STEP OUT\n");
        return kBadInput;
    }
    const std::string params_path = argv[1];
    const std::string record_path = argv[2];

    const auto context = std::make_unique<VerilatedContext>();
    const auto top = std::make_unique<Vurbos_sha_model>(context.get());

    // ------------------------------------------------------------------------
    // Parameters onto the ports
    // ------------------------------------------------------------------------
    Params params;
    params.reals = {
        {"tau0", &top->tau0},
        {"tau1", &top->tau1},
        {"tau2", &top->tau2},
        {"tau3", &top->tau3},
        {"tau4", &top->tau4},
        {"track_start", &top->track_start},
        {"sample_at", &top->sample_at},
        {"hold_start", &top->hold_start},
        {"read_at", &top->read_at},
        {"k2", &top->k2},
        {"k3", &top->k3},
        {"slope_square0", &top->slope_square0},
        {"slope_square1", &top->slope_square1},
        {"slope_square2", &top->slope_square2},
        {"gain_ratio", &top->gain_ratio},
        {"inv_beta", &top->inv_beta},
        {"offset", &top->offset},
        {"h1", &top->h1},
        {"h2", &top->h2},
        {"h3", &top->h3},
        {"h4", &top->h4},
        {"h5", &top->h5},
        {"loop_crossover_hz", &top->loop_crossover_hz},
        {"phase_margin_deg", &top->phase_margin_deg},
        {"slew_rate", &top->slew_rate},
        {"slow_tail1", &top->slow_tail1},
        {"slow_tail2", &top->slow_tail2},
        {"slow_tail3", &top->slow_tail3},
        {"hold_rate0", &top->hold_rate0},
        {"hold_rate1", &top->hold_rate1},
        {"hold_rate2", &top->hold_rate2},
        {"hold_rate3", &top->hold_rate3},
        {"hold_rate4", &top->hold_rate4},
        {"hold_feed1", &top->hold_feed1},
        {"hold_feed2", &top->hold_feed2},
        {"hold_feed3", &top->hold_feed3},
        {"hold_feed4", &top->hold_feed4},
        {"noise_rms", &top->noise_rms},
    };
    read_params(params_path, params);
    top->seed = params.seed;
    check_params(*top, params.period);

    const bool generated = is_sine(record_path);
    Sine sine;
    std::ifstream record;
    if (generated) {
        sine = parse_sine(record_path, params.period);
    } else {
        record.open(record_path);
        if (!record) fail(kBadInput, "cannot open " + record_path);
    }
    out_path = argv[3];
    FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out) {
        out_path.clear();
        fail(kBadInput, "cannot write " + std::string(argv[3]));
    }

    // ------------------------------------------------------------------------
    // Stepping
    // ------------------------------------------------------------------------
    // The step is taken from the first two lines, so the first line is
    // evaluated once the second has been read.
    const auto tick = [&top]() {
        top->step = 1;
        top->eval();
        top->step = 0;
        top->eval();
    };

    Line first{}, line{};
    double dt = 0.0, last_t = 0.0, last_edge = NAN, pending = NAN;
    bool clk_last = false;
    long number = 0, written = 0;

    // A record that opens with clk high opens with a rising edge.
    const auto evaluate = [&](const Line& now, long at) {
        if (now.clk && !clk_last) {
            if (!std::isnan(last_edge) && std::fabs(now.t - last_edge - params.period) > 0.5 * dt * (1 + 1e-6))
                fail(kBadInput, where(record_path, at) + ": clk rising edge " + seconds(now.t - last_edge)
                                    + " after the one before, not one period");
            last_edge = now.t;
        }
        clk_last = now.clk;

        top->vin = now.vin;
        top->vcm = now.vcm;
        top->clk = now.clk;
        tick();

        if (top->fault) fail(kBadInput, where(record_path, at) + ": tau(v) is not positive on a sample node");
        if (top->sampled) {
            if (!std::isnan(pending)) fail(kBadInput, where(record_path, at) + ": a sample was never read");
            pending = now.t;
        }
        if (top->valid) {
            if (std::isnan(pending)) fail(kBadInput, where(record_path, at) + ": a read without a sample");
            if (!std::isfinite(top->held)) fail(kBadInput, where(record_path, at) + ": held value not finite");
            std::fprintf(out, "%.12e %.12e\n", pending, top->held);
            pending = NAN;
            ++written;
        }
    };

    std::string text;
    const auto next_line = [&]() {
        if (generated) return next_sine(sine, line);
        if (!std::getline(record, text)) return false;
        if (!parse_line(text, line))
            fail(kBadInput, where(record_path, number + 1) + ": expected `t vin vcm clk` with clk 0 or 1");
        return true;
    };
    while (next_line()) {
        ++number;

        if (number == 1) {
            first = line;
            last_t = line.t;
            continue;
        }
        if (number == 2) {
            dt = line.t - first.t;
            if (!(dt > 0.0)) fail(kBadInput, where(record_path, number) + ": time does not increase");
            top->dt = dt;
            check_step(*top, params.period, dt);

            // Verilator sees no edge on the first eval, so step starts low.
            top->vin = first.vin;
            top->vcm = first.vcm;
            top->clk = 0;
            top->step = 0;
            top->eval();
            top->rst = 1;
            tick();
            top->rst = 0;
            evaluate(first, 1);
        } else if (std::fabs(line.t - last_t - dt) > 1e-4 * dt) {
            fail(kBadInput, where(record_path, number) + ": step differs from the first step of the record");
        }
        last_t = line.t;
        evaluate(line, number);
    }
    if (!generated && record.bad()) fail(kBadInput, "cannot read " + record_path);
    if (number < 2) fail(kBadInput, record_path + ": a record needs at least two lines");

    top->final();
    if (std::fclose(out) != 0) fail(kBadInput, "cannot write " + out_path);
    if (written == 0) fail(kNoSample, record_path + ": no sample was held and read");
    return 0;
}
