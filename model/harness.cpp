#include "Vloop.h"
#include "Vloop__Dpi.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int STEPS = 128;
constexpr int CURVE_POINTS = 1024;
constexpr double PERIOD = 1.0 / 6.4e6;

const std::vector<std::string> PARAMETERS = {
    "ota1_gbw_hz", "ota2_gbw_hz", "ota1_dc_gain", "ota2_dc_gain", "ota1_rout_ohm", "ota2_rout_ohm",
    "r1_ohm", "rdac1_ohm", "r2_ohm", "rdac2_ohm", "rh_ohm", "c1_f", "c2_f", "csum1_f", "csum2_f",
    "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v",
    "td_s", "hrz_start_s", "hrz_width_s", "dac_edge_s", "dac_skew_s", "comp_delay_s", "comp_noise_v", "noise_in_vrms"};

const std::vector<std::string> SETTINGS = {
    "cycles", "tone_cycles", "tone_bin", "tone_phase", "amplitude_v", "dc_v", "input_seed", "comparator_seed",
    "peak_start", "peak_stop", "servo_cycles"};

struct Curve {
    std::vector<double> vs, f;
};

struct Run {
    std::map<std::string, double> values;
    Curve curves[2];
    std::vector<int> replay;
    bool has_replay = false;
};

double number(const std::string& word, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    return value;
}

Run read_run(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::set<std::string> known(PARAMETERS.begin(), PARAMETERS.end());
    known.insert(SETTINGS.begin(), SETTINGS.end());

    Run run;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::string where = path + ":" + std::to_string(line_number);
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        const std::string& name = fields[0];
        if (name == "ota1_curve" || name == "ota2_curve") {
            if (fields.size() != 3)
                throw std::runtime_error(where + ": a curve point needs two values");
            Curve& curve = run.curves[name == "ota1_curve" ? 0 : 1];
            curve.vs.push_back(number(fields[1], where));
            curve.f.push_back(number(fields[2], where));
        } else if (name == "replay") {
            if (fields.size() != 2 || run.has_replay)
                throw std::runtime_error(where + ": one replay line with one string of bits");
            for (char bit : fields[1]) {
                if (bit != '0' && bit != '1')
                    throw std::runtime_error(where + ": replay bits must be 0 or 1");
                run.replay.push_back(bit - '0');
            }
            run.has_replay = true;
        } else if (known.count(name)) {
            if (fields.size() != 2)
                throw std::runtime_error(where + ": " + name + " needs one value");
            if (run.values.count(name))
                throw std::runtime_error(where + ": " + name + " given twice");
            run.values[name] = number(fields[1], where);
        } else {
            throw std::runtime_error(where + ": unknown name '" + name + "'");
        }
    }

    for (const auto& group : {PARAMETERS, SETTINGS})
        for (const auto& name : group)
            if (!run.values.count(name))
                throw std::runtime_error(path + ": " + name + " missing");
    for (int index = 0; index < 2; ++index) {
        const Curve& curve = run.curves[index];
        if (curve.vs.size() < 2 || curve.vs.size() > CURVE_POINTS)
            throw std::runtime_error(path + ": a curve needs 2 to " + std::to_string(CURVE_POINTS) + " points");
        for (size_t point = 1; point < curve.vs.size(); ++point)
            if (curve.vs[point] <= curve.vs[point - 1])
                throw std::runtime_error(path + ": curve vs must increase strictly");
    }
    if (run.has_replay && run.replay.size() != static_cast<size_t>(run.values["cycles"]))
        throw std::runtime_error(path + ": replay holds " + std::to_string(run.replay.size()) + " bits, cycles is " +
                                 std::to_string(static_cast<long>(run.values["cycles"])));
    return run;
}

const Run* loaded = nullptr;

int simulate(Run& run, const std::string& bits_path, const std::string& trace_path) {
    auto context = std::make_unique<VerilatedContext>();
    loaded = &run;
    Vloop top(context.get());

    auto& values = run.values;
    const long cycles = static_cast<long>(values["cycles"]);
    const long peak_start = static_cast<long>(values["peak_start"]);
    const long peak_stop = static_cast<long>(values["peak_stop"]);
    const double servo_cycles = values["servo_cycles"];
    if (cycles < 1 || peak_start < 0 || peak_stop > cycles || peak_stop <= peak_start)
        throw std::runtime_error("peak window must lie inside the run");

    // Servo on the input: per cycle, x1 moves by -input * PERIOD / (r1 c1), so these
    // gains give a critically damped loop with two poles at 2 servo_cycles. Its target
    // is the x1 at which the second integrator's dac currents balance for the bit of
    // the cycle, because the mean of x1 is set there in the closed loop and a servo to
    // zero would shift the whole replay.
    const double plant = PERIOD / (values["r1_ohm"] * values["c1_f"]);
    const double proportional = servo_cycles > 0 ? 1.0 / (plant * servo_cycles) : 0.0;
    const double integral = servo_cycles > 0 ? 1.0 / (4 * plant * servo_cycles * servo_cycles) : 0.0;
    double servo_sum = 0.0;

    std::ofstream bits(bits_path);
    if (!bits)
        throw std::runtime_error(bits_path + ": cannot write");
    std::ofstream trace;
    if (!trace_path.empty()) {
        trace.open(trace_path);
        if (!trace)
            throw std::runtime_error(trace_path + ": cannot write");
        trace << "time x1 x2 vs1 vs2 bit\n";
        trace.precision(9);
    }

    top.clk = 0;
    top.offset_v = 0.0;
    top.replay_bit = 0;
    top.eval();

    double x1_peak = 0.0, x2_peak = 0.0;
    long ones = 0;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        if (run.has_replay)
            top.replay_bit = cycle + 1 < cycles ? run.replay[cycle + 1] : 0;
        bits << int(top.bit_now) << '\n';
        ones += top.bit_now;

        double x1_sum = 0.0;
        bool counted = cycle >= peak_start && cycle < peak_stop;
        for (int step = 0; step < STEPS; ++step) {
            top.clk = 1;
            top.eval();
            top.clk = 0;
            top.eval();

            x1_sum += top.x1;
            if (counted) {
                x1_peak = std::max(x1_peak, std::fabs(top.x1));
                x2_peak = std::max(x2_peak, std::fabs(top.x2));
                if (trace.is_open())
                    trace << (cycle + (step + 1.0) / STEPS) * PERIOD << ' ' << top.x1 << ' ' << top.x2 << ' '
                          << top.vs1 << ' ' << top.vs2 << ' ' << int(top.bit_now) << '\n';
            }
        }

        if (run.has_replay && servo_cycles > 0) {
            bool one = run.replay[cycle];
            double dac2 = one ? values["vdac2_one_v"] : values["vdac2_zero_v"];
            double hrz = (one ? values["vh_one_v"] : values["vh_zero_v"]) * values["hrz_width_s"] / PERIOD;
            double target = values["r2_ohm"] * (dac2 / values["rdac2_ohm"] + hrz / values["rh_ohm"]);
            double error = x1_sum / STEPS - target;
            servo_sum += error;
            top.offset_v = proportional * error + integral * servo_sum;
        }
        if (!std::isfinite(top.x1) || !std::isfinite(top.x2))
            throw std::runtime_error("state is no longer finite at cycle " + std::to_string(cycle));
    }

    bits.close();
    if (!bits)
        throw std::runtime_error(bits_path + ": write failed");
    top.final();
    std::printf("cycles = %ld\nones = %ld\nx1_peak_v = %.6g\nx2_peak_v = %.6g\n", cycles, ones, x1_peak, x2_peak);
    return 0;
}

}  // namespace

double setting(const char* name) {
    const Run& run = *loaded;
    std::string key(name);
    if (key == "replay")
        return run.has_replay;
    if (key == "first_bit")
        return run.has_replay ? run.replay[0] : 0;
    if (key == "tone_hz")
        return run.values.at("tone_bin") / (run.values.at("tone_cycles") * PERIOD);
    auto found = run.values.find(key);
    if (found == run.values.end()) {
        std::fprintf(stderr, "error: the model asked for '%s', which the run file does not give\n", name);
        std::exit(1);
    }
    return found->second;
}

int curve_length(int curve) {
    return static_cast<int>(loaded->curves[curve - 1].vs.size());
}

double curve_point(int curve, int index, int column) {
    const Curve& points = loaded->curves[curve - 1];
    return column == 0 ? points.vs.at(index) : points.f.at(index);
}

int main(int argc, char** argv) {
    if (argc != 3 && argc != 4) {
        std::fprintf(stderr, "usage: %s RUN_FILE BITS_FILE [TRACE_FILE]\n", argv[0]);
        return 2;
    }
    try {
        Run run = read_run(argv[1]);
        return simulate(run, argv[2], argc == 4 ? argv[3] : "");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
