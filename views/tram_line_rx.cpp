#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

namespace {

struct Receiver {
    std::string parameters_out;
    std::string message;
};

bool read_parameter(const char *text, const char *name, double &value)
{
    std::string key = std::string("(") + name + " ";
    const char *found = std::strstr(text, key.c_str());
    if (!found)
        return false;
    char *end = nullptr;
    value = std::strtod(found + key.size(), &end);
    return end != found + key.size() && std::isfinite(value);
}

// one real pole as a bilinear section, y = b (x + x1) - a y1
struct Pole {
    double b, a;
    double x1 = 0, y1 = 0;
    Pole(double hz, double dt)
    {
        double k = 2 / dt, w = 2 * M_PI * hz;
        b = w / (k + w);
        a = (w - k) / (k + w);
    }
    double step(double x)
    {
        double y = b * (x + x1) - a * y1;
        x1 = x;
        y1 = y;
        return y;
    }
};

// one real zero over one real pole, (1 + s/wz) / (1 + s/wp)
struct LeadLag {
    double b0, b1, a1;
    double x1 = 0, y1 = 0;
    LeadLag(double zero_hz, double pole_hz, double dt)
    {
        double k = 2 / dt, wz = 2 * M_PI * zero_hz, wp = 2 * M_PI * pole_hz;
        double d = 1 + k / wp;
        b0 = (1 + k / wz) / d;
        b1 = (1 - k / wz) / d;
        a1 = (1 - k / wp) / d;
    }
    double step(double x)
    {
        double y = b0 * x + b1 * x1 - a1 * y1;
        x1 = x;
        y1 = y;
        return y;
    }
};

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *parameters_in, char **parameters_out, void **memory,
              char **message)
{
    auto *receiver = new Receiver;
    *memory = receiver;
    double gain, zero_hz, pole1_hz, pole2_hz;
    if (!parameters_in || !read_parameter(parameters_in, "gain", gain) ||
        !read_parameter(parameters_in, "zero_hz", zero_hz) ||
        !read_parameter(parameters_in, "pole1_hz", pole1_hz) ||
        !read_parameter(parameters_in, "pole2_hz", pole2_hz) || zero_hz <= 0 || pole1_hz <= 0 ||
        pole2_hz <= 0 || sample_interval <= 0 || row_size <= 0 || aggressors < 0) {
        receiver->message = "tram_line_rx: gain, zero_hz, pole1_hz and pole2_hz are needed, all positive";
        receiver->parameters_out = "(tram_line_rx)";
        *parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
        *message = const_cast<char *>(receiver->message.c_str());
        return 0;
    }

    for (long row = 0; row <= aggressors; ++row) {
        double *h = impulse_matrix + row * row_size;
        LeadLag first(zero_hz, pole1_hz, sample_interval);
        Pole second(pole2_hz, sample_interval);
        for (long n = 0; n < row_size; ++n)
            h[n] = gain * second.step(first.step(h[n]));
    }

    receiver->parameters_out = "(tram_line_rx)";
    char bit_time_text[64];
    std::snprintf(bit_time_text, sizeof bit_time_text, "%.3f ps", bit_time * 1e12);
    receiver->message = std::string("tram_line_rx: tia transfer applied, bit time ") + bit_time_text;
    *parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    *message = const_cast<char *>(receiver->message.c_str());
    return 1;
}

long AMI_Close(void *memory)
{
    delete static_cast<Receiver *>(memory);
    return 1;
}

}
